import math

import numpy as np
import pytest

from kempas import converter, decimator, model
from kempas.measure import MeasureError

LSB = model.LSB
IDEAL = LSB * 2.0 ** np.arange(7, -1, -1) / 2


def ideal_value(codes):
    return (np.asarray(codes) - 127.5) * LSB


# Quantizer

def test_ideal_quantizer_gives_the_textbook_snr():
    tone = model.tone_bin(0.5)
    inputs = model.sine(tone, 0.0, lead=0)
    codes, _ = model.convert(inputs, IDEAL, IDEAL, 0.0, 0.0)
    snr = model.sndr_db(codes.astype(float), tone, band=model.CODE_RATE / 2)
    assert snr == pytest.approx(6.02 * 8 + 1.76, abs=0.3)


def test_a_input_on_a_code_centre_leaves_no_residue():
    generator = np.random.default_rng(3)
    positive = IDEAL * (1 + 0.01 * generator.standard_normal(8))
    negative = IDEAL * (1 + 0.01 * generator.standard_normal(8))
    for code in (1, 19, 127, 128, 200, 254):
        centre = converter.code_centre(code, positive, negative)
        codes, residues = model.convert([centre + 1e-6], positive, negative, 0.0, 0.0)
        assert codes[0] == code
        assert residues[0] == pytest.approx(1e-6, abs=1e-9)


def test_residue_is_the_input_less_the_code_centre():
    inputs = np.linspace(-0.9, 0.9, 101)
    codes, residues = model.convert(inputs, IDEAL, IDEAL, 0.0, 0.0)
    assert np.allclose(residues, inputs - ideal_value(codes), atol=1e-12)
    assert np.max(np.abs(residues)) <= LSB / 2 + 1e-12


# Loop

def error_density(a, inputs, rows):
    codes, _ = model.convert(inputs, IDEAL, IDEAL, a, 0.0)
    error = (ideal_value(codes) - inputs).reshape(rows, -1)
    window = np.hanning(error.shape[1])
    return np.mean(np.abs(np.fft.rfft(error * window, axis=1)) ** 2, axis=0)


@pytest.mark.parametrize("a", [0.5, 0.86])
def test_noise_transfer_at_dc_and_half_the_rate(a):
    inputs = np.random.default_rng(11).uniform(-0.8, 0.8, 64 * 1024)
    flat = error_density(0.0, inputs, 64)
    edge = 16
    frequency = np.arange(flat.size) / 1024
    expected = 1 / np.abs(1 + a * np.exp(-2j * np.pi * frequency))

    def gain(density, bins):
        return math.sqrt(np.mean(density[bins]) / np.mean(flat[bins]))

    low, high = slice(1, edge), slice(flat.size - edge, flat.size - 1)
    for bins in (low, high):
        wanted = math.sqrt(np.mean(expected[bins] ** 2))
        assert gain(error_density(a, inputs, 64), bins) == pytest.approx(wanted, rel=0.1)
        # the same loop with the residue's sign swapped must miss
        assert gain(error_density(-a, inputs, 64), bins) != pytest.approx(wanted, rel=0.3)


def test_dc_input_locks_where_the_offset_puts_it():
    a, offset = 0.86, 0.4 * LSB
    centre = converter.code_centre(100, IDEAL, IDEAL)
    shift = converter.lock_shift(a, offset)
    codes, residues = model.convert(np.full(40, centre + shift), IDEAL, IDEAL, a, offset)
    assert np.all(codes[4:] == 100)
    assert residues[-1] == pytest.approx(shift, abs=1e-9)
    codes, _ = model.convert(np.full(40, centre - shift), IDEAL, IDEAL, a, offset)
    assert np.ptp(codes[4:]) > 0


def test_a_clipped_conversion_clears_the_residue():
    level = 0.123
    alone, _ = model.convert([level, level], IDEAL, IDEAL, 0.9, 0.0)
    for over in (1.4, -1.4):
        after, _ = model.convert([over, level, level], IDEAL, IDEAL, 0.9, 0.0)
        assert after[0] in (0, 255)
        assert list(after[1:]) == list(alone)
    # one in range passes its residue on, weighted by a: 0.3 LSB left by the
    # first conversion moves the second by 0.27 LSB, past its decision level
    first = converter.code_centre(100, IDEAL, IDEAL) + 0.3 * LSB
    second = converter.code_centre(150, IDEAL, IDEAL) + 0.35 * LSB
    codes, residues = model.convert([first, second], IDEAL, IDEAL, 0.9, 0.0)
    assert residues[0] == pytest.approx(0.3 * LSB, abs=1e-12)
    assert list(codes) == [100, 151]
    assert list(model.convert([second], IDEAL, IDEAL, 0.9, 0.0)[0]) == [150]


def test_noise_is_seeded_and_needs_a_seed():
    inputs = np.full(200, 0.01)
    first = model.convert(inputs, IDEAL, IDEAL, 0.86, 0.0, 1e-3, 50e-6, seed=[5, 1])
    again = model.convert(inputs, IDEAL, IDEAL, 0.86, 0.0, 1e-3, 50e-6, seed=[5, 1])
    other = model.convert(inputs, IDEAL, IDEAL, 0.86, 0.0, 1e-3, 50e-6, seed=[5, 2])
    assert np.array_equal(first[0], again[0])
    assert not np.array_equal(first[1], other[1])
    with pytest.raises(MeasureError):
        model.convert(inputs, IDEAL, IDEAL, 0.86, 0.0, 1e-3)


def test_sampling_noise_is_kt_over_c_of_both_sides():
    assert model.sampling_noise_rms(1e-12, 27) == pytest.approx(91.03e-6, rel=1e-3)
    with pytest.raises(MeasureError):
        model.sampling_noise_rms(0.0, 27)


@pytest.mark.parametrize("change", [
    {"positive": IDEAL[:7]},
    {"negative": np.append(IDEAL, LSB)},
    {"positive": np.where(np.arange(8) == 3, np.nan, IDEAL)},
    {"negative": "0.5 0.25 0.125"},
    {"positive": [str(value) for value in IDEAL]},
    {"positive": None},
    {"a": float("nan")},
    {"a": "0.86"},
    {"offset": float("inf")},
    {"offset": None},
    {"noise_rms": -1e-3, "seed": 1},
    {"inputs": [0.1, float("nan")]},
    {"inputs": []},
    {"inputs": "0.1"},
])
def test_missing_or_garbled_parameters_fail(change):
    arguments = {"inputs": [0.1, 0.2], "positive": IDEAL, "negative": IDEAL, "a": 0.86, "offset": 0.0}
    arguments.update(change)
    with pytest.raises(MeasureError):
        model.convert(**arguments)


# Record figures

def tones(count, parts):
    n = np.arange(count)
    return sum(amplitude * np.sin(2 * np.pi * tone * n / count + 0.7 * tone) for tone, amplitude in parts)


def test_sfdr_of_a_planted_spur_in_either_order():
    count, tone = 4096, 51
    above = count // 8 + 100
    for spurs in ([(153, -70), (255, -75)], [(153, -75), (255, -70)], [(37, -70), (301, -80)]):
        record = tones(count, [(tone, 1.0), *[(bin, 10 ** (dbc / 20)) for bin, dbc in spurs], (above, 0.03)])
        assert model.sfdr_dbc(record, tone) == pytest.approx(70.0, abs=0.01)


def test_sndr_counts_every_bin_in_band_and_nothing_above():
    count, tone = 4096, 51
    record = tones(count, [(tone, 1.0), (153, 1e-3), (400, 2e-3), (700, 0.1)]) + 0.25
    expected = 10 * math.log10(1.0 / (1e-6 + 4e-6))
    assert model.sndr_db(record, tone) == pytest.approx(expected, abs=0.01)


def test_tone_above_the_band_or_garbled_record_fails():
    record = tones(4096, [(51, 1.0), (153, 1e-3)])
    with pytest.raises(MeasureError):
        model.sndr_db(record, 701)
    with pytest.raises(MeasureError):
        model.sfdr_dbc(record, 51.0)
    with pytest.raises(MeasureError):
        model.sndr_db(np.where(np.arange(4096) == 9, np.nan, record), 51)


def test_tone_bins_are_odd_and_in_band():
    for fraction, bin in ((0.1, 205), (0.5, 1025), (0.9, 1843)):
        assert model.tone_bin(fraction) == bin
    with pytest.raises(MeasureError):
        model.tone_bin(1.2)


def test_residue_peak_of_a_known_record():
    base = 3 * LSB
    assert model.residue_peak_lsb(base + LSB * np.array([1, -1, 2.5, -2.5, 0, 0])) == pytest.approx(2.5)
    assert model.residue_peak_lsb(base + LSB * np.array([1, -3, 1, 1])) == pytest.approx(3.0)
    assert model.residue_peak_lsb(base + LSB * np.array([3, -1, -1, -1])) == pytest.approx(3.0)
    with pytest.raises(MeasureError):
        model.residue_peak_lsb([0.0, float("nan")])


def test_word_sndr_of_a_plain_quantizer():
    # WORD of a plain 8-bit quantizer: the in-band share of the code noise
    # through the filter, plus the rounding of WORD to a quarter of a code
    tone = model.tone_bin(0.1)
    inputs = model.sine(tone, -1.0)
    codes, _ = model.convert(inputs, IDEAL, IDEAL, 0.0, 0.0)
    frequency = np.linspace(0, model.CODE_RATE / 2, 4001)
    passed = np.mean(decimator.response(frequency) ** 2)
    signal = (decimator.GAIN * 0.891 / LSB) ** 2 / 2
    noise = decimator.GAIN ** 2 / 12 * passed + 1 / 12
    assert model.word_sndr_db(codes, tone) == pytest.approx(10 * math.log10(signal / noise), abs=1.0)
    with pytest.raises(MeasureError):
        model.word_sndr_db(codes[:1000], tone)


# Comparator noise

def test_white_noise_through_the_integration_window():
    frequency = np.logspace(3, 11, 161)
    density = np.full(frequency.size, 20e-9)
    assert model.integrated_noise_rms(frequency, density, 0.5e-9) == pytest.approx(20e-9 / math.sqrt(1e-9), rel=0.02)
    assert model.integrated_noise_rms(frequency, density, 2e-9) == pytest.approx(20e-9 / math.sqrt(4e-9), rel=0.02)


def test_short_or_garbled_noise_sweep_fails(tmp_path):
    frequency = np.logspace(3, 9, 121)
    density = np.full(frequency.size, 20e-9)
    with pytest.raises(MeasureError):
        model.integrated_noise_rms(frequency, density, 0.5e-9)
    with pytest.raises(MeasureError):
        model.integrated_noise_rms(np.logspace(3, 11, 161), np.full(161, 20e-9), 4e-9)
    good = tmp_path / "good.txt"
    rows = "\n".join(f" {f:.6e}  {d:.6e}" for f, d in zip(frequency, density))
    good.write_text(" frequency  inoise_spectrum\n" + rows + "\n")
    assert model.read_noise_spectrum(good)[1][0] == pytest.approx(20e-9)
    bad = tmp_path / "bad.txt"
    bad.write_text(" frequency  inoise_spectrum\n" + rows.replace("2.000000e-08", "nan", 1) + "\n")
    with pytest.raises(MeasureError):
        model.read_noise_spectrum(bad)
    with pytest.raises(MeasureError):
        model.read_noise_spectrum(tmp_path / "missing.txt")
