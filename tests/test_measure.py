from pathlib import Path

import numpy as np
import pytest

from kempas.measure import (
    MeasureError,
    average_power_uw,
    code_error_lsb,
    crossings,
    decision_spread,
    ideal_code,
    inl_lsb,
    mean_current_na,
    read_table,
    decision_weight,
    residue_a,
    share_ratio,
    sample_codes,
    settled_current_na,
    step_means,
    wake_ns,
)

CASES = Path(__file__).parent / "cases"

# tests/cases/two_bit.txt was written by ngspice from PWL sources. The valid
# strobe rises through 0.6 V at 1.5 ns and 6.5 ns, the word (code1, code0) is
# 10 after the first edge and 01 after the second, and a 12 kOhm load draws
# 100 uA from a 1.2 V supply for the whole record.
TWO_BIT = CASES / "two_bit.txt"
HEADER = "time v(code_valid) i(vdd)"


def write(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    return path


# read_table

def test_read_table_ngspice_layout():
    table = read_table(TWO_BIT)
    assert list(table) == ["time", "v(code_valid)", "v(code1)", "v(code0)", "i(vdd)"]
    assert table["time"].size == 75
    assert table["time"][-1] == pytest.approx(8e-9)
    assert table["v(code1)"][14] == pytest.approx(1.2)
    assert np.all(table["i(vdd)"] == -1e-4)


def test_read_table_selects_columns_and_keeps_time():
    table = read_table(TWO_BIT, columns=["i(vdd)", "v(code0)"])
    assert list(table) == ["time", "i(vdd)", "v(code0)"]


def test_read_table_skips_blank_lines(tmp_path):
    path = write(tmp_path, f" {HEADER} \n 0 0 -1e-6 \n\n 1e-9 1.2 -2e-6 \n\n")
    table = read_table(path)
    assert table["time"].tolist() == [0, 1e-9]
    assert table["i(vdd)"].tolist() == [-1e-6, -2e-6]


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        ("\n  \n", "empty"),
        ("0 0 -1e-6\n1e-9 1.2 -2e-6\n", "no header"),
        (f"{HEADER}\n", "0 data rows"),
        (f"{HEADER}\n0 0 -1e-6\n", "1 data rows"),
        (f"{HEADER}\n0 0 -1e-6\n1e-9 1.2\n", "2 fields"),
        (f"{HEADER}\n0 0 -1e-6\n1e-9 1.2 -2e-6 0\n", "4 fields"),
        (f"{HEADER}\n0 0 -1e-6\n1e-9 high -2e-6\n", "'high'"),
        (f"{HEADER}\n0 0 -1e-6\n1e-9 nan -2e-6\n", "'nan'"),
        (f"{HEADER}\n0 0 -1e-6\n{HEADER}\n", "'time'"),
        (f"{HEADER}\n0 0 -1e-6\n1e-9 1.2 -2e-6\n1e-9 1.2 -2e-6\n", ":4: time does not increase"),
        (f"{HEADER}\n0 0 -1e-6\n2e-9 1.2 -2e-6\n1e-9 1.2 -2e-6\n", ":4: time does not increase"),
        ("v(a) v(b)\n0 1\n1 2\n", "first column"),
        ("time v(a) time v(b)\n0 0 0 0\n1 1 1 1\n", "more than once"),
    ],
)
def test_read_table_rejects_garbled_file(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message.replace("(", r"\(")):
        read_table(write(tmp_path, text))


def test_read_table_rejects_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_table(tmp_path / "absent.txt")


def test_read_table_rejects_binary_file(tmp_path):
    path = tmp_path / "record.raw"
    path.write_bytes(b"\xff\xfe\x00binary")
    with pytest.raises(MeasureError, match="not a text file"):
        read_table(path)


def test_read_table_rejects_missing_column():
    with pytest.raises(MeasureError, match=r"no column 'v\(code7\)'"):
        read_table(TWO_BIT, columns=["v(code0)", "v(code7)"])


# crossings

def test_crossings_interpolates_on_uneven_steps():
    t = np.array([0, 1, 3, 4]) * 1e-9
    v = np.array([0, 0.2, 1.0, 1.2])
    assert crossings(t, v, 0.6) == pytest.approx([2e-9])
    assert crossings(t, v, 0.6, rising=False).size == 0


def test_crossings_keeps_direction_apart():
    t = np.array([0, 1, 2, 5, 6]) * 1e-9
    v = np.array([0, 0, 1.2, 1.2, 0])
    assert crossings(t, v, 0.3) == pytest.approx([1.25e-9])
    assert crossings(t, v, 0.3, rising=False) == pytest.approx([5.75e-9])


def test_crossings_counts_sample_on_level_once():
    t = np.arange(5.0)
    v = np.array([0, 0.6, 0.6, 1.2, 1.2])
    assert crossings(t, v, 0.6) == pytest.approx([1.0])


@pytest.mark.parametrize(
    "t, v, message",
    [
        ([0, 1, 2], [0, 1], "lengths differ"),
        ([0, 1, 1], [0, 1, 2], "does not increase"),
        ([0, 1, 2], [0, np.nan, 2], "non-finite"),
        ([0], [0], "at least two"),
    ],
)
def test_crossings_rejects_bad_signal(t, v, message):
    with pytest.raises(MeasureError, match=message):
        crossings(t, v, 0.5)


# sample_codes

def test_sample_codes_reads_msb_first_at_rising_edges():
    table = read_table(TWO_BIT)
    times, codes = sample_codes(table, "v(code_valid)", ["v(code1)", "v(code0)"], 0.6, 0.2e-9)
    assert times == pytest.approx([1.5e-9, 6.5e-9])
    assert codes.tolist() == [2, 1]


def eight_bit_table():
    # Edges at 10 ns and 30 ns, word 0b11000001 from 10.5 ns and 0b00000110 from 30.5 ns.
    time = np.linspace(0, 40e-9, 401)
    ramp = 0.1e-9

    def logic(*changes):
        points, levels, state = [0.0], [0.0], 0.0
        for moment in changes:
            points += [moment - ramp, moment + ramp]
            levels += [state, 1.2 - state]
            state = 1.2 - state
        points.append(time[-1])
        levels.append(state)
        return np.interp(time, points, levels)

    table = {"time": time, "v(code_valid)": logic(10e-9, 15e-9, 30e-9, 35e-9)}
    first, second = 0b11000001, 0b00000110
    for bit in range(8):
        high = [(first >> bit) & 1, (second >> bit) & 1]
        changes = []
        if high[0]:
            changes.append(10.5e-9)
        if high[1] != high[0]:
            changes.append(30.5e-9)
        table[f"v(code{bit})"] = logic(*changes)
    return table


BITS = [f"v(code{bit})" for bit in range(7, -1, -1)]


def test_sample_codes_eight_bit_word_after_delay():
    times, codes = sample_codes(eight_bit_table(), "v(code_valid)", BITS, 0.6, 1e-9)
    assert times == pytest.approx([10e-9, 30e-9])
    assert codes.tolist() == [0b11000001, 0b00000110]


def test_sample_codes_delay_moves_read_point():
    _, codes = sample_codes(eight_bit_table(), "v(code_valid)", BITS, 0.6, 0.0)
    assert codes.tolist() == [0, 0b11000001]


def test_sample_codes_rejects_undecided_bit():
    with pytest.raises(MeasureError, match=r"v\(code7\) is undecided"):
        sample_codes(eight_bit_table(), "v(code_valid)", BITS, 0.6, 0.5e-9)


def test_sample_codes_rejects_missing_edge():
    table = eight_bit_table()
    table["v(code_valid)"] = np.zeros(table["time"].size)
    with pytest.raises(MeasureError, match="no rising edge"):
        sample_codes(table, "v(code_valid)", BITS, 0.6, 1e-9)


def test_sample_codes_rejects_read_past_record():
    with pytest.raises(MeasureError, match="outside the record"):
        sample_codes(eight_bit_table(), "v(code_valid)", BITS, 0.6, 20e-9)


def test_sample_codes_rejects_missing_column():
    with pytest.raises(MeasureError, match=r"no column 'v\(code8\)'"):
        sample_codes(eight_bit_table(), "v(code_valid)", ["v(code8)"] + BITS, 0.6, 1e-9)


# ideal_code

def test_ideal_code_transfer():
    lsb = 2.0 / 256
    assert ideal_code(0.0) == pytest.approx(127.5)
    assert ideal_code(1.0) == pytest.approx(255.5)
    assert ideal_code(-1.0) == pytest.approx(-0.5)
    assert ideal_code((200 - 127.5) * lsb) == pytest.approx(200)
    assert ideal_code(0.25, vref=0.5) == pytest.approx(191.5)
    assert ideal_code(0.0, bits=10) == pytest.approx(511.5)
    assert ideal_code([-lsb, lsb]) == pytest.approx([126.5, 128.5])


@pytest.mark.parametrize("arguments", [(np.nan,), (0.0, 0.0), (0.0, -1.0), (0.0, 1.0, 0), (0.0, 1.0, 8.0)])
def test_ideal_code_rejects_bad_arguments(arguments):
    with pytest.raises(MeasureError):
        ideal_code(*arguments)


# code_error_lsb

@pytest.mark.parametrize("codes", [[128, 130], [130, 128], [125, 128], [128, 125]])
def test_code_error_takes_worst_conversion(codes):
    assert code_error_lsb(codes, [0.0, 0.0]) == pytest.approx(2.5)


def test_code_error_follows_input():
    lsb = 2.0 / 256
    vin = np.array([-0.5, 0.0, 0.5])
    codes = ideal_code(vin) + [0.25, -1.0, 0.5]
    assert code_error_lsb(codes, vin) == pytest.approx(1.0)
    assert code_error_lsb([64], [-0.5 + 1.5 * lsb]) == pytest.approx(1.0)


@pytest.mark.parametrize(
    "codes, vin, message",
    [([], [], "no conversions"), ([1, 2], [0.0], "lengths differ"), ([1, np.nan], [0.0, 0.0], "non-finite"),
     ([1, 2], [0.0, np.inf], "non-finite")],
)
def test_code_error_rejects_bad_input(codes, vin, message):
    with pytest.raises(MeasureError, match=message):
        code_error_lsb(codes, vin)


# step_means

def test_step_means_drops_first_conversions():
    codes = [10, 20, 20, 20, 50, 30, 30, 5, 7, 9]
    steps = ["a"] * 4 + ["b"] * 3 + ["c"] * 3
    assert step_means(codes, steps).tolist() == pytest.approx([20, 30, 8])
    assert step_means(codes, steps, discard=0).tolist() == pytest.approx([17.5, 110 / 3, 7])
    assert step_means(codes, steps, discard=2).tolist() == pytest.approx([20, 30, 9])


def test_step_means_keeps_order_of_appearance():
    assert step_means([1, 5, 5, 2, 7, 7], [3, 3, 3, 1, 1, 1]).tolist() == pytest.approx([5, 7])


@pytest.mark.parametrize(
    "codes, steps, discard, message",
    [
        ([1, 2, 3, 4, 5, 6], ["a", "a", "b", "b", "a", "a"], 1, "'a' is not contiguous"),
        ([1, 2, 3, 4], ["a", "a", "a", "b"], 1, "'b' keeps no conversion"),
        ([1, 2, 3, 4], ["a", "a", "b", "b"], 2, r"\(2 recorded, 2 discarded\)"),
        ([1, 2, 3], ["a", "a"], 1, "lengths differ"),
        ([], [], 1, "no conversions"),
        ([1, 2], ["a", "a"], -1, "at least 0"),
    ],
)
def test_step_means_rejects_bad_steps(codes, steps, discard, message):
    with pytest.raises(MeasureError, match=message):
        step_means(codes, steps, discard)


# inl_lsb

def straight(vin):
    return 128 * np.asarray(vin) + 127.5


@pytest.mark.parametrize("order", [[0, 1, 2, 3], [3, 2, 1, 0], [2, 0, 3, 1], [1, 3, 0, 2]])
def test_inl_worst_inner_step_in_any_order(order):
    vin = np.array([-0.5, -0.25, 0.25, 0.5])
    means = straight(vin) + [0.0, 0.3, -0.4, 0.0]
    assert inl_lsb(vin[order], means[order]) == pytest.approx(0.4)


def test_inl_line_through_outer_steps_not_fit():
    vin = np.array([-0.5, 0.0, 0.5])
    means = straight(vin) + [0.2, 0.0, 0.6]
    assert inl_lsb(vin, means) == pytest.approx(0.4)


@pytest.mark.parametrize(
    "vin, means, message",
    [
        ([-0.5, 0.5], [63.5, 191.5], "at least three"),
        ([0.1, 0.1, 0.1], [140, 140, 140], "shared"),
        ([-0.5, -0.5, 0.5], [63.5, 63.5, 191.5], "lowest input"),
        ([-0.5, 0.5, 0.5], [63.5, 191.5, 191.5], "highest input"),
        ([-0.5, 0.0, 0.5], [63.5, np.nan, 191.5], "non-finite"),
        ([-0.5, 0.0, 0.5], [63.5, 127.5], "lengths differ"),
    ],
)
def test_inl_rejects_bad_steps(vin, means, message):
    with pytest.raises(MeasureError, match=message):
        inl_lsb(vin, means)


# average_power_uw and mean_current_na

def test_power_of_delivering_sources_is_positive():
    t = np.array([0, 1, 3, 6]) * 1e-6
    supply = (1.2, np.full(4, -100e-6))
    reference = (np.full(4, 1.0), -30e-6)
    assert average_power_uw(t, [supply], 0, 6e-6) == pytest.approx(120)
    assert average_power_uw(t, [supply, reference], 0, 6e-6) == pytest.approx(150)
    assert average_power_uw(t, [supply, (1.0, 30e-6)], 0, 6e-6) == pytest.approx(90)


def test_power_interpolates_window_ends():
    t = np.array([0, 1, 3, 6]) * 1e-6
    current = -10.0 * t
    assert average_power_uw(t, [(1.0, current)], 0.5e-6, 4.5e-6) == pytest.approx(25)


def test_power_from_ngspice_record():
    table = read_table(TWO_BIT)
    assert average_power_uw(table["time"], [(1.2, table["i(vdd)"])], 1e-9, 7e-9) == pytest.approx(120)


def test_current_sums_magnitudes():
    t = np.array([0, 2e-6, 5e-6, 10e-6])
    currents = [np.full(4, -200e-9), np.full(4, 50e-9)]
    assert mean_current_na(t, currents, 1e-6, 9e-6) == pytest.approx(250)


def test_current_interpolates_window_ends():
    t = np.array([0, 2e-6, 5e-6, 10e-6])
    assert mean_current_na(t, [-1e-3 * t], 1e-6, 4e-6) == pytest.approx(2.5)


WINDOWS = [
    (3e-6, 3e-6, "empty"),
    (4e-6, 2e-6, "reversed"),
    (-1e-6, 2e-6, "outside"),
    (1e-6, 11e-6, "outside"),
]


@pytest.mark.parametrize("t0, t1, message", WINDOWS)
def test_power_rejects_bad_window(t0, t1, message):
    t = np.array([0, 2e-6, 5e-6, 10e-6])
    with pytest.raises(MeasureError, match=message):
        average_power_uw(t, [(1.2, np.full(4, -1e-6))], t0, t1)


@pytest.mark.parametrize("t0, t1, message", WINDOWS)
def test_current_rejects_bad_window(t0, t1, message):
    t = np.array([0, 2e-6, 5e-6, 10e-6])
    with pytest.raises(MeasureError, match=message):
        mean_current_na(t, [np.full(4, -1e-9)], t0, t1)


@pytest.mark.parametrize(
    "sources, message",
    [([], "no sources"), ([(1.2, np.ones(3))], "lengths differ"), ([(1.2, [1, np.nan, 1, 1])], "non-finite"),
     ([1.2], "not a \\(voltage, current\\) pair")],
)
def test_power_rejects_bad_sources(sources, message):
    t = np.array([0, 2e-6, 5e-6, 10e-6])
    with pytest.raises(MeasureError, match=message):
        average_power_uw(t, sources, 0, 10e-6)


@pytest.mark.parametrize("currents, message", [([], "no currents"), ([np.ones(3)], "lengths differ"), ([1e-9], "one-dimensional")])
def test_current_rejects_bad_currents(currents, message):
    t = np.array([0, 2e-6, 5e-6, 10e-6])
    with pytest.raises(MeasureError, match=message):
        mean_current_na(t, currents, 0, 10e-6)


# wake_ns

def wake_record(codes, release=50e-9):
    times = 100e-9 * np.arange(len(codes))
    return times, np.array(codes, dtype=float), release


def test_wake_ends_after_last_code_off_band():
    # Codes at 100 ns steps, release at 50 ns. The 131 at 600 ns is the last one
    # off the settled 128, so the figure runs to the code at 700 ns.
    codes = [0, 0, 40, 90, 120, 127, 131, 127, 128, 129, 128, 128, 127, 128, 128, 129, 128]
    assert wake_ns(*wake_record(codes)) == pytest.approx(650)


@pytest.mark.parametrize("excursion", [125, 131])
def test_wake_counts_late_excursion_either_side(excursion):
    codes = [0, 128, 128, excursion, 128, 128, 128, 128, 128, 128, 128, 128, 128, 128]
    assert wake_ns(*wake_record(codes)) == pytest.approx(350)


def test_wake_ignores_codes_before_release():
    codes = [128] * 5 + [127, 128, 129, 128, 128, 128, 128, 128, 128, 128, 128]
    assert wake_ns(*wake_record(codes, release=430e-9)) == pytest.approx(70)


def test_wake_tolerance_edge():
    codes = [0, 126.5, 128, 128, 128, 128, 128, 128, 128, 128, 128, 128]
    assert wake_ns(*wake_record(codes)) == pytest.approx(50)
    assert wake_ns(*wake_record(codes), tol_lsb=1.0) == pytest.approx(150)


def test_wake_rejects_short_record():
    codes = [0] * 10 + [128] * 10
    with pytest.raises(MeasureError, match="10 codes follow"):
        wake_ns(*wake_record(codes, release=950e-9))


def test_wake_rejects_unsettled_record():
    codes = [0] + [128] * 10 + [140]
    with pytest.raises(MeasureError, match="last code"):
        wake_ns(*wake_record(codes))


@pytest.mark.parametrize(
    "times, codes, message",
    [([0, 1e-7, 2e-7], [1, 2], "lengths differ"), ([0, 2e-7, 1e-7], [1, 2, 3], "does not increase"),
     ([0, 1e-7, 2e-7], [1, np.nan, 3], "non-finite")],
)
def test_wake_rejects_bad_record(times, codes, message):
    with pytest.raises(MeasureError, match=message):
        wake_ns(times, codes, 0.0, settled_count=1)


# residue_a

def test_residue_a_sign_and_size():
    assert residue_a(-1.8e-3, 1.8e-3, 2e-3, -2e-3) == pytest.approx(0.9)
    assert residue_a(1.8e-3, -1.8e-3, -2e-3, 2e-3) == pytest.approx(0.9)
    assert residue_a(1.8e-3, -1.8e-3, 2e-3, -2e-3) == pytest.approx(-0.9)


def test_residue_a_cancels_offset():
    offset = 5e-3
    assert residue_a(offset - 0.95 * 3e-3, offset + 0.95 * 1e-3, 3e-3, -1e-3) == pytest.approx(0.95)


@pytest.mark.parametrize(
    "arguments, message",
    [((-1e-3, 1e-3, 2e-3, 2e-3), "equal"), ((np.nan, 1e-3, 2e-3, -2e-3), "not finite"),
     ((-1e-3, 1e-3, np.inf, -2e-3), "not finite"), ((-1e-3, 1e-3, "high", -2e-3), "not a number"),
     (([-1e-3, 0], 1e-3, 2e-3, -2e-3), "single number")],
)
def test_residue_a_rejects_bad_input(arguments, message):
    with pytest.raises(MeasureError, match=message):
        residue_a(*arguments)


def test_share_ratio_ignores_injected_charge():
    stored = np.array([-8e-3, 6e-3, -3e-3, 9e-3])
    assert share_ratio(stored, 0.49 * stored + 0.3e-3) == pytest.approx(0.49)


@pytest.mark.parametrize("stored, held, message", [
    ([1e-3, 1e-3, 1e-3], [0.5e-3, 0.5e-3, 0.5e-3], "not determined"),
    ([1e-3, 2e-3], [0.5e-3, 1e-3], "at least three"),
    ([1e-3, 2e-3, 3e-3], [0.5e-3, np.nan, 1.5e-3], "non-finite"),
    ([1e-3, 2e-3, 3e-3], [0.5e-3, 1e-3], "lengths differ"),
])
def test_share_ratio_rejects_bad_input(stored, held, message):
    with pytest.raises(MeasureError, match=message):
        share_ratio(stored, held)


def test_decision_weight_rejects_one_sided_or_garbled_decisions():
    top = np.linspace(-4e-3, 4e-3, 9)
    held = np.linspace(1e-3, -1e-3, 9)
    with pytest.raises(MeasureError, match="same way"):
        decision_weight(top, held, np.ones(9))
    with pytest.raises(MeasureError, match="other than 0 or 1"):
        decision_weight(top, held, np.full(9, 0.5))


# Common mode over the decisions

def _staircase():
    """A 1 mV step at each edge of the first window, 3 mV steps in the second."""
    t = np.linspace(0, 200e-9, 2001)
    edges = np.concatenate([10e-9 + 10e-9 * np.arange(8), 110e-9 + 10e-9 * np.arange(8)])
    v = np.zeros_like(t)
    for k, edge in enumerate(edges):
        v += np.where(t >= edge - 5e-9, 1e-3 if k < 8 else 3e-3, 0.0)
    return t, v, edges


@pytest.mark.parametrize("windows", [[(5e-9, 95e-9), (105e-9, 195e-9)], [(105e-9, 195e-9), (5e-9, 95e-9)]])
def test_decision_spread_takes_worst_window(windows):
    t, v, edges = _staircase()
    # eight edges see 7 further steps: 7 mV in the first window, 21 mV in the second
    assert decision_spread(t, v, edges, windows) == pytest.approx(21e-3, abs=1e-9)


def test_decision_spread_of_one_window():
    t, v, edges = _staircase()
    assert decision_spread(t, v, edges, [(5e-9, 95e-9)]) == pytest.approx(7e-3, abs=1e-9)


def test_decision_spread_of_flat_signal_is_zero():
    t, _, edges = _staircase()
    assert decision_spread(t, np.full(t.size, 0.5), edges, [(5e-9, 95e-9)]) == 0.0


@pytest.mark.parametrize("edges, windows, message", [
    (np.arange(7) * 10e-9 + 10e-9, [(5e-9, 95e-9)], "7 edges"),
    (np.arange(8) * 10e-9 + 10e-9, [(95e-9, 5e-9)], "reversed"),
    (np.arange(8) * 10e-9 + 10e-9, [(5e-9,)], "pair"),
    (np.arange(8) * 10e-9 + 10e-9, [], "no windows"),
    ([np.nan] * 8, [(5e-9, 95e-9)], "non-finite"),
])
def test_decision_spread_rejects_bad_input(edges, windows, message):
    t, v, _ = _staircase()
    with pytest.raises(MeasureError, match=message):
        decision_spread(t, v, edges, windows)


def test_settled_current_adds_magnitudes():
    # branch currents are negative while a source delivers
    assert settled_current_na([-2.1e-7, -1.05e-7, 2e-9]) == pytest.approx(317.0)
    assert settled_current_na([2e-9, -1.05e-7, -2.1e-7]) == pytest.approx(317.0)


@pytest.mark.parametrize("currents", [[], ["x"], [float("nan")], None])
def test_settled_current_of_nothing_or_garbage_fails(currents):
    with pytest.raises(MeasureError):
        settled_current_na(currents)
