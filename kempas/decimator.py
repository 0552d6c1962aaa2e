"""WORD decimation filter: integer taps shared by the sequencer and the model."""

import numpy as np

CODE_RATE = 10e6
PASS_EDGE = 0.625e6
STOP_EDGE = 1.875e6
LENGTH = 24
DECIMATION = 4
SHIFT = 10
GAIN = 4
CODE_MAX = 255
WORD_MAX = 1023


class DecimatorError(ValueError):
    """A code record that the sequencer could never have produced."""


# Filter design
#
# Least squares on the amplitude A(f) = sum_k h[k] cos(2 pi f (k - (L-1)/2) / fs)
# of a symmetric filter, 1 in the passband and 0 in the stopband, with equal
# weight. The even length puts a zero at fs/2, where the loop's shaped noise
# and its idle patterns are largest.

def design(length=LENGTH, pass_edge=PASS_EDGE, stop_edge=STOP_EDGE, shift=SHIFT, points=4096):
    frequency = np.linspace(0.0, CODE_RATE / 2, points)
    kept = (frequency <= pass_edge) | (frequency >= stop_edge)
    frequency = frequency[kept]
    target = (frequency <= pass_edge).astype(float)

    half = (length + 1) // 2
    offset = np.arange(length) - (length - 1) / 2
    basis = np.zeros((frequency.size, half))
    for index in range(half):
        mirror = length - 1 - index
        basis[:, index] = np.cos(2 * np.pi * frequency * offset[index] / CODE_RATE)
        if mirror != index:
            basis[:, index] += np.cos(2 * np.pi * frequency * offset[mirror] / CODE_RATE)

    solution, *_ = np.linalg.lstsq(basis, target, rcond=None)
    taps = np.concatenate([solution, solution[::-1][length % 2:]])
    taps /= taps.sum()

    # Integer taps with a DC gain of exactly GAIN << shift
    total = GAIN << shift
    integer = np.round(taps * total).astype(np.int64)
    error = int(total - integer.sum())
    middle = length // 2
    if length % 2:
        integer[middle] += error
    else:
        integer[middle - 1] += error // 2
        integer[middle] += error // 2
    return tuple(int(tap) for tap in integer)


TAPS = design()


def response(frequency, taps=TAPS):
    """Gain of the taps at each frequency (Hz at the code rate), 1 at DC."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    delay = np.arange(len(taps))
    phase = np.exp(-2j * np.pi * np.outer(frequency, delay) / CODE_RATE)
    return np.abs(phase @ np.asarray(taps, dtype=float)) / sum(taps)


# WORD from a run of codes
#
# The run starts with the first kept code after a wake. Words come after
# codes 4i + LENGTH - 1, once the window holds only codes of the run.

def checked_codes(codes):
    values = np.asarray(codes)
    if values.ndim != 1:
        raise DecimatorError(f"codes must be one record, got shape {values.shape}")
    if values.size and values.dtype.kind not in "iu":
        if values.dtype.kind != "f" or not np.all(np.isfinite(values)) or np.any(values != np.round(values)):
            raise DecimatorError("codes must be whole numbers")
    values = values.astype(np.int64)
    if values.size and (values.min() < 0 or values.max() > CODE_MAX):
        raise DecimatorError(f"codes must lie in 0..{CODE_MAX}, got {values.min()}..{values.max()}")
    return values


def sums(codes):
    """Filter sums before rounding, one a word."""
    values = checked_codes(codes)
    if values.size < LENGTH:
        return np.zeros(0, dtype=np.int64)
    full = np.convolve(values, np.asarray(TAPS, dtype=np.int64))
    return full[word_ends(values.size)]


def word(codes):
    """WORD[9:0] for a run of codes, exactly as the sequencer rounds and saturates it."""
    rounded = (sums(codes) + (1 << (SHIFT - 1))) >> SHIFT
    return np.clip(rounded, 0, WORD_MAX)


def word_ends(count):
    """Index of the last code in each word's window, for a run of count codes."""
    return np.arange(LENGTH - 1, count, DECIMATION)
