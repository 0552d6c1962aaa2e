"""WORD decimation filter: known answers, the sequencer's taps, bad records."""

import re
from pathlib import Path

import numpy as np
import pytest

from kempas import decimator
from kempas.decimator import DecimatorError

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "kempas_seq.sv"
DELAY = (decimator.LENGTH - 1) / 2


def tone(frequency, count=400, mean=128.0, amplitude=100.0):
    index = np.arange(count)
    return mean + amplitude * np.sin(2 * np.pi * frequency * index / decimator.CODE_RATE)


# Taps

def test_taps_are_linear_phase_with_exact_gain():
    taps = decimator.TAPS
    assert 15 <= len(taps) <= 31
    assert all(isinstance(tap, int) for tap in taps)
    assert tuple(taps) == tuple(reversed(taps))
    assert sum(taps) == decimator.GAIN << decimator.SHIFT


def test_response_flat_in_half_band_and_low_in_stopband():
    passband = decimator.response(np.linspace(0, decimator.PASS_EDGE, 64))
    stopband = decimator.response(np.linspace(decimator.STOP_EDGE, decimator.CODE_RATE / 2, 256))
    assert np.all(np.abs(passband - 1) < 0.01)
    assert stopband.max() < 10 ** (-45 / 20)


def test_sequencer_holds_the_same_taps():
    text = RTL.read_text()
    found = {name: int(value) for name, value in re.findall(r"localparam int (WORD_\w+)\s*=\s*(\d+);", text)}
    assert found["WORD_TAPS"] == decimator.LENGTH
    assert found["WORD_PHASES"] == decimator.DECIMATION
    assert found["WORD_SHIFT"] == decimator.SHIFT

    entries = re.findall(r"5'd(\d+):\s*word_tap\s*=\s*(-?)\d+'sd(\d+);", text)
    rtl = {int(index): int(sign + value) for index, sign, value in entries}
    assert len(entries) == decimator.LENGTH
    assert [rtl[index] for index in range(decimator.LENGTH)] == list(decimator.TAPS)


# Known answers

def test_dc_gain_is_exactly_four():
    for code in (0, 1, 77, 128, 254, 255):
        words = decimator.word(np.full(60, code))
        assert np.array_equal(words, np.full(words.size, 4 * code))


def test_impulse_gives_the_taps_in_order():
    codes = np.zeros(80, dtype=int)
    codes[40] = 1
    sums = decimator.sums(codes)
    ends = decimator.word_ends(codes.size)
    expected = [decimator.TAPS[end - 40] if 0 <= end - 40 < decimator.LENGTH else 0 for end in ends]
    assert np.array_equal(sums, expected)


def test_first_word_needs_a_full_window():
    assert decimator.word(np.full(decimator.LENGTH - 1, 9)).size == 0
    assert list(decimator.word_ends(40)) == [23, 27, 31, 35, 39]


def test_passband_tone_keeps_gain_and_delay():
    frequency = 0.3125e6
    codes = np.round(tone(frequency)).astype(int)
    index = decimator.word_ends(codes.size) - DELAY
    expected = 4 * (128 + 100 * decimator.response(frequency)[0]
                    * np.sin(2 * np.pi * frequency * index / decimator.CODE_RATE))
    assert np.max(np.abs(decimator.word(codes) - expected)) < 4


def test_stopband_tone_is_removed():
    codes = np.round(tone(2.5e6)).astype(int)
    words = decimator.word(codes)
    assert np.max(np.abs(words - 512)) <= 3


def test_step_saturates_at_both_ends():
    codes = np.r_[np.zeros(40, dtype=int), np.full(40, 255), np.zeros(40, dtype=int)]
    words = decimator.word(codes)
    assert words.max() == decimator.WORD_MAX
    assert words.min() == 0
    unclipped = (decimator.sums(codes) + 512) >> 10
    assert unclipped.max() > decimator.WORD_MAX and unclipped.min() < 0


# Bad records

@pytest.mark.parametrize("codes", [
    [10] * 30 + [1.5],
    [10] * 30 + [256],
    [10] * 30 + [-1],
    [10] * 30 + [float("nan")],
    [["10"] * 30],
    np.full((2, 30), 10),
])
def test_garbled_codes_are_refused(codes):
    with pytest.raises(DecimatorError):
        decimator.word(codes)
