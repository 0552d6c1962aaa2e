import numpy as np
import pytest

from kempas import converter, frontend, model
from kempas.measure import MeasureError

LSB = converter.LSB
IDEAL = LSB * 2.0 ** np.arange(7, -1, -1) / 2


def test_weights_and_gain_from_two_runs():
    # top-plate steps of a DAC whose sampled input reaches the top plates at 0.9
    from_p = 0.95 * IDEAL
    from_n = 0.95 * IDEAL * 1.01
    sampled_p = 0.9 * converter.SAMPLED_INPUT + 0.002
    sampled_n = -0.9 * converter.SAMPLED_INPUT + 0.002
    positive, negative, gain = converter.input_referred(from_p, from_n, sampled_p, sampled_n)
    assert gain == pytest.approx(0.9, abs=1e-12)
    assert positive[0] == pytest.approx(0.95 * IDEAL[0] / 0.9)
    assert positive[1] == pytest.approx(0.95 * 1.01 * IDEAL[1] / 0.9)
    assert negative[0] == pytest.approx(0.95 * 1.01 * IDEAL[0] / 0.9)
    assert negative[1] == pytest.approx(0.95 * IDEAL[1] / 0.9)


@pytest.mark.parametrize("sampled", [(-0.225, 0.225), (0.1, 0.1), (float("nan"), 0.2), ("x", 0.2)])
def test_swapped_flat_or_garbled_sampling_fails(sampled):
    with pytest.raises(MeasureError):
        converter.input_referred(IDEAL, IDEAL, *sampled)


def test_short_weight_run_fails():
    with pytest.raises(MeasureError):
        converter.input_referred(IDEAL[:7], IDEAL, 0.225, -0.225)


def test_sampled_input_is_the_centre_plus_the_residue_over_the_gain():
    codes = [19, 128, 237]
    residues = np.array([0.002, -0.001, 0.003])
    sampled = frontend.sampled_inputs(codes, residues, IDEAL, IDEAL, 0.8)
    expected = [(code - 127.5) * LSB + residue / 0.8 for code, residue in zip(codes, residues)]
    assert sampled == pytest.approx(expected, abs=1e-12)


def test_codes_and_residues_of_unequal_length_fail():
    with pytest.raises(MeasureError):
        frontend.sampled_inputs([19, 128], [0.001], IDEAL, IDEAL, 1.0)


def test_fit_returns_a_known_cubic_without_its_constant():
    inputs = frontend.INPUTS
    sampled = 0.002 + 0.999 * inputs + 0.003 * inputs ** 3
    coefficients = frontend.fit(inputs, sampled)
    assert coefficients[:4] == pytest.approx([0.0, 0.999, 0.0, 0.003], abs=1e-9)


def test_fit_needs_a_point_to_spare_and_numbers():
    with pytest.raises(MeasureError):
        frontend.fit(frontend.INPUTS[:frontend.ORDER + 1], frontend.INPUTS[:frontend.ORDER + 1])
    with pytest.raises(MeasureError):
        frontend.fit(frontend.INPUTS, np.full(frontend.INPUTS.size, np.nan))


def test_front_end_cubic_sets_the_third_harmonic():
    # v (1 + c v^2) with c = 0.0027 / V^2 gives c A^2 / 4 at peak A
    amplitude = 10 ** (-1 / 20)
    tone = 7
    inputs = amplitude * np.sin(2 * np.pi * tone * np.arange(256) / 256)
    sampled = model.front_end(inputs, [0.0, 1.0, 0.0, 0.0027], 0.95)
    expected = 20 * np.log10(0.0027 * amplitude ** 2 / 4)
    assert model.harmonic_dbc(sampled, tone, 3) == pytest.approx(expected, abs=0.1)


def test_front_end_runs_on_along_its_end_tangents():
    coefficients = [0.0, 1.0, 0.0, 0.01]
    slope = 1.0 + 3 * 0.01 * 0.9 ** 2
    beyond = model.front_end([1.2, -1.2], coefficients, 0.9)
    edge = 0.9 + 0.01 * 0.9 ** 3
    assert beyond == pytest.approx([edge + 0.3 * slope, -edge - 0.3 * slope], abs=1e-12)


def test_front_end_without_a_linear_term_or_span_fails():
    with pytest.raises(MeasureError):
        model.front_end([0.1], [0.0], 0.9)
    with pytest.raises(MeasureError):
        model.front_end([0.1], [0.0, 1.0], 0.0)


def test_conversion_through_a_cubic_front_end_moves_the_code():
    # 0.005 v^3 lifts an input near code 237 by 0.4 LSB, into the next code
    level = converter.code_centre(237, IDEAL, IDEAL) + 0.45 * LSB
    plain, _ = model.convert([level], IDEAL, IDEAL, 0.0, 0.0)
    bent, _ = model.convert([level], IDEAL, IDEAL, 0.0, 0.0, transfer=([0.0, 1.0, 0.0, 0.005], 0.95))
    assert plain[0] == 237
    assert bent[0] == 238
