"""Behavioural model of the residue loop, and the figures of its records."""

import math
from pathlib import Path

import numpy as np

from . import decimator, measure
from .measure import MeasureError

BITS = 8
TOP_CODE = 2**BITS - 1
LSB = 2.0 / 2**BITS
FULL_SCALE = 1.0
CODE_RATE = 10e6
BAND = 1.25e6
RECORD = 16384
BOLTZMANN = 1.380649e-23


# Parameter checks

def number(name, value):
    if isinstance(value, (str, bytes, bool)) or value is None:
        raise MeasureError(f"{name} must be a number, got {value!r}")
    return measure._scalar(name, value)


def weights(name, values):
    """One side's DAC weights in volts, MSB first."""
    if isinstance(values, (str, bytes)) or values is None:
        raise MeasureError(f"{name} must be {BITS} numbers, got {values!r}")
    array = np.asarray(values)
    if array.dtype.kind not in "iuf":
        raise MeasureError(f"{name} must be {BITS} numbers, got {values!r}")
    if array.shape != (BITS,):
        raise MeasureError(f"{name} must hold {BITS} weights, got shape {array.shape}")
    return measure._vector(name, array)


def voltages(name, values):
    if isinstance(values, (str, bytes)) or values is None:
        raise MeasureError(f"{name} must be a record of numbers, got {values!r}")
    array = np.asarray(values)
    if array.dtype.kind not in "iuf":
        raise MeasureError(f"{name} must be a record of numbers")
    array = measure._vector(name, array)
    if array.size == 0:
        raise MeasureError(f"{name} is empty")
    return array


# Front end
#
# The sampled input, referred to the input through the sampling gain, is a
# polynomial in Vin fitted to a block simulation of the front end. Beyond the
# fitted span it runs on along its end tangents, since clipped codes follow.

def front_end(inputs, coefficients, span):
    """Sampled input for each input through the front end's static transfer."""
    inputs = voltages("inputs", inputs)
    coefficients = measure._vector("front-end coefficients", coefficients)
    span = number("span", span)
    if coefficients.size < 2 or span <= 0:
        raise MeasureError("the front end needs a linear term and a span")
    polynomial = np.polynomial.Polynomial(coefficients)
    inside = np.clip(inputs, -span, span)
    slope = polynomial.deriv()(inside)
    return polynomial(inside) + slope * (inputs - inside)


# The loop
#
# The top plates sample Vin (plus kT/C noise), through the front end's static
# transfer where one is given. In every decision the comparator
# sees the top-plate differential plus a times the stored residue S and decides
# 1 when that exceeds its trip point. A 1 takes the P side's weight off the
# differential, a 0 adds the N side's. What is left on the top plates after the
# eighth decision is Vin - D(N) = -E(N), and it is stored for the next
# conversion, so that
#
#     E(N) = q(N) - a E(N-1)        D(N) = Vin(N) + q(N) - a E(N-1)
#
# A clipped conversion (code 0 or 255) skips SHARE, and the next one starts
# from a cleared residue.

def convert(inputs, positive, negative, a, offset, noise_rms=0.0, sampling_rms=0.0, seed=None,
            transfer=None):
    """Codes and top-plate residues (TOPP - TOPN after the last decision, volts)
    of a run of conversions of the differential inputs, from a cleared residue.

    noise_rms is the comparator's input-referred noise in each decision,
    sampling_rms the differential kT/C noise of the sampled input. Noise needs
    a seed, so that a record is never drawn from the clock. transfer is the
    front end's (coefficients, span), for front_end.
    """
    inputs = voltages("inputs", inputs)
    positive = weights("positive", positive)
    negative = weights("negative", negative)
    a = number("a", a)
    offset = number("offset", offset)
    noise_rms = number("noise_rms", noise_rms)
    sampling_rms = number("sampling_rms", sampling_rms)
    if noise_rms < 0 or sampling_rms < 0:
        raise MeasureError("noise levels must not be negative")

    if transfer is not None:
        inputs = front_end(inputs, *transfer)

    count = inputs.size
    if noise_rms > 0 or sampling_rms > 0:
        if seed is None:
            raise MeasureError("a noisy conversion needs a seed")
        generator = np.random.default_rng(seed)
        sampled = inputs + sampling_rms * generator.standard_normal(count)
        decision_noise = noise_rms * generator.standard_normal((count, BITS))
    else:
        sampled = inputs
        decision_noise = np.zeros((count, BITS))

    # plain floats keep the loop fast
    down = positive.tolist()
    up = negative.tolist()
    thresholds = (offset + decision_noise).tolist()
    sampled = sampled.tolist()

    codes = np.empty(count, dtype=np.int64)
    residues = np.empty(count)
    stored = 0.0
    for n in range(count):
        top = sampled[n]
        feedback = a * stored
        threshold = thresholds[n]
        code = 0
        for bit in range(BITS):
            if top + feedback > threshold[bit]:
                code = 2 * code + 1
                top -= down[bit]
            else:
                code = 2 * code
                top += up[bit]
        codes[n] = code
        residues[n] = top
        stored = 0.0 if code == 0 or code == TOP_CODE else top
    return codes, residues


def sampling_noise_rms(capacitance, temperature_c):
    """Differential kT/C noise of both sides' top plates, volts rms."""
    capacitance = number("capacitance", capacitance)
    kelvin = number("temperature", temperature_c) + 273.15
    if capacitance <= 0 or kelvin <= 0:
        raise MeasureError(f"no kT/C for {capacitance} F at {kelvin} K")
    return math.sqrt(2 * BOLTZMANN * kelvin / capacitance)


# Records

def tone_bin(fraction, count=RECORD):
    """Odd bin nearest to that fraction of the band, so the tone is coherent."""
    fraction = number("fraction", fraction)
    band = count * BAND / CODE_RATE
    if not 0 < fraction < 1:
        raise MeasureError(f"the tone must lie inside the band, got {fraction} of it")
    return int(2 * round((fraction * band - 1) / 2) + 1)


def sine(tone, amplitude_dbfs, count=RECORD, lead=decimator.LENGTH, phase=0.3):
    """Coherent sine of `tone` cycles in count conversions, lead conversions longer
    so that the last count codes and count / 4 words each hold whole cycles."""
    amplitude = FULL_SCALE * 10 ** (number("amplitude", amplitude_dbfs) / 20)
    n = np.arange(count + lead)
    return amplitude * np.sin(2 * np.pi * tone * n / count + phase)


def _spectrum(values, tone):
    values = measure._vector("record", values)
    if values.size < 16:
        raise MeasureError(f"a record of {values.size} points has no spectrum")
    if not isinstance(tone, (int, np.integer)) or not 0 < tone < values.size // 2:
        raise MeasureError(f"tone bin {tone!r} is not inside the record's first Nyquist zone")
    return np.abs(np.fft.rfft(values)) ** 2


def _band_bins(count, band, rate):
    bins = int(math.floor(count * band / rate))
    if bins < 2:
        raise MeasureError("the band holds no bins")
    return min(bins, count // 2)


def sndr_db(values, tone, band=BAND, rate=CODE_RATE):
    """SNDR of a coherent record over the bins from 1 to the band edge; the tone
    is its one bin, DC is left out."""
    power = _spectrum(values, tone)
    top = _band_bins(len(values), band, rate)
    if tone > top:
        raise MeasureError(f"tone bin {tone} lies above the band edge (bin {top})")
    rest = np.sum(power[1:top + 1]) - power[tone]
    if rest <= 0:
        raise MeasureError("the band holds no noise, so the record is not a conversion")
    return 10 * math.log10(power[tone] / rest)


def sfdr_dbc(values, tone, band=BAND, rate=CODE_RATE):
    """Tone against the largest other bin from 1 to the band edge."""
    power = _spectrum(values, tone)
    top = _band_bins(len(values), band, rate)
    if tone > top:
        raise MeasureError(f"tone bin {tone} lies above the band edge (bin {top})")
    spurs = np.delete(power[1:top + 1], tone - 1)
    largest = np.max(spurs)
    if largest <= 0:
        raise MeasureError("the band holds no spur, so the record is not a conversion")
    return 10 * math.log10(power[tone] / largest)


def harmonic_dbc(values, tone, order):
    """A harmonic against the tone, folded into the first Nyquist zone."""
    power = _spectrum(values, tone)
    count = len(values)
    where = (order * tone) % count
    where = min(where, count - where)
    return 10 * math.log10(max(power[where], 1e-300) / power[tone])


def residue_peak_lsb(residues):
    """Peak deviation of the top-plate residue from its mean, in LSB."""
    residues = voltages("residues", residues)
    return float(np.max(np.abs(residues - np.mean(residues))) / LSB)


def word_sndr_db(codes, tone, count=RECORD):
    """SNDR of WORD over its whole Nyquist band, from the first count / 4 words of
    a record of count + decimator.LENGTH codes."""
    words = decimator.word(codes)
    needed = count // decimator.DECIMATION
    if words.size < needed:
        raise MeasureError(f"{words.size} words, {needed} needed")
    rate = CODE_RATE / decimator.DECIMATION
    return sndr_db(words[:needed].astype(float), tone, band=rate / 2, rate=rate)


# Comparator noise

LOWEST = 1e3
POINTS_A_DECADE = 400
PHASE = 3.125e-9


def read_noise_spectrum(path):
    """Frequency and input-referred density from an ngspice wrdata file of
    inoise_spectrum, written with wr_singlescale and wr_vecnames."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not lines or lines[0].split() != ["frequency", "inoise_spectrum"]:
        raise MeasureError(f"{path} is not a noise spectrum")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if len(rows) < 20 or any(len(row) != 2 for row in rows):
        raise MeasureError(f"{path} needs at least 20 rows of two fields")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path} holds a field that is not a number") from None
    frequency = measure._vector("frequency", data[:, 0])
    density = measure._vector("inoise_spectrum", data[:, 1])
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0) or np.any(density <= 0):
        raise MeasureError(f"{path} is not a spectrum of positive densities")
    return frequency, density


def integrated_noise_rms(frequency, density, integration):
    """rms of an input-referred density (V per root Hz) seen through a boxcar
    integration of that length, whose noise bandwidth is 1 / (2 T)."""
    frequency = measure._vector("frequency", frequency)
    density = measure._vector("density", density)
    measure._same_length({"frequency": frequency, "density": density})
    integration = number("integration", integration)
    if not 0 < integration < PHASE:
        raise MeasureError(f"integration time {integration} s is outside the CMPCLK phase")
    if frequency.size < 2 or frequency[0] > LOWEST or frequency[-1] < 20 / integration:
        raise MeasureError(f"the sweep must run from {LOWEST:g} Hz to 20 / T at least")
    if np.any(np.diff(frequency) <= 0) or np.any(density <= 0):
        raise MeasureError("the sweep is not a spectrum of positive densities")

    decades = math.log10(frequency[-1] / LOWEST)
    fine = np.logspace(math.log10(LOWEST), math.log10(frequency[-1]), int(decades * POINTS_A_DECADE))
    power = np.exp(np.interp(np.log(fine), np.log(frequency), 2 * np.log(density)))
    window = np.sinc(fine * integration) ** 2
    return math.sqrt(np.trapezoid(power * window, fine))
