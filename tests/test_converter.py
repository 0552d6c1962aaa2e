import numpy as np
import pytest

from kempas import bench, converter
from kempas.measure import MeasureError

LSB = converter.LSB
IDEAL = LSB * 2.0 ** np.arange(7, -1, -1) / 2


def test_ideal_weights_put_code_centres_on_the_ideal_transfer():
    for code in (0, 19, 127, 128, 166, 255):
        assert converter.code_centre(code, IDEAL, IDEAL) == pytest.approx((code - 127.5) * LSB, abs=1e-12)


def test_a_decided_one_uses_the_positive_side_weight():
    positive = IDEAL.copy()
    negative = IDEAL.copy()
    positive[0] *= 1.02
    # code 128 decides the MSB as 1 and every other bit as 0
    expected = 1.02 * IDEAL[0] - np.sum(IDEAL[1:])
    assert converter.code_centre(128, positive, negative) == pytest.approx(expected, abs=1e-12)
    assert converter.code_centre(127, positive, negative) == pytest.approx(-IDEAL[0] + np.sum(IDEAL[1:]), abs=1e-12)


def test_gain_scales_centres():
    half = converter.code_centre(237, IDEAL / 2, IDEAL / 2)
    assert half == pytest.approx((237 - 127.5) * LSB / 2, abs=1e-12)


def test_echoed_values_are_read_by_prefix(tmp_path):
    text = "junk line\ntrip_d5_plus = -0.025\ntrip_d5_minus = 0.0251\nother = 3\n"
    values = bench.echoed(text, "trip_")
    assert values == {"d5_plus": -0.025, "d5_minus": 0.0251}


def test_unreadable_echo_fails():
    with pytest.raises(MeasureError):
        bench.echoed("trip_d5_plus = nan(ind)\n", "trip_")


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError):
        bench.environment()


def _record(sample_falls, code_times, codes, vdd=1.2):
    time = np.arange(0, 1000e-9, 0.1e-9)
    table = {"time": time}
    sample = np.zeros_like(time)
    for fall in sample_falls:
        sample[(time > fall - 30e-9) & (time < fall)] = vdd
    table["v(sample)"] = sample
    valid = np.zeros_like(time)
    bits = {name: np.zeros_like(time) for name in converter.CODE_BITS}
    for at, code in zip(code_times, codes):
        window = (time > at) & (time < at + 6e-9)
        valid[window] = vdd
        for index, name in enumerate(converter.CODE_BITS):
            if (code >> (7 - index)) & 1:
                bits[name][(time > at - 1e-9) & (time < at + 90e-9)] = vdd
    table["v(code_valid)"] = valid
    table.update(bits)
    table["v(xadc.topp)"] = np.full_like(time, 0.02 + LSB)
    table["v(xadc.topn)"] = np.full_like(time, 0.02)
    return table


def test_codes_pair_with_the_sampling_edge_before_them():
    table = _record([100e-9, 300e-9], [160e-9, 360e-9], [19, 237])
    sampled, times, codes, residue = converter.conversions(table, 1.2)
    assert list(codes) == [19, 237]
    assert sampled == pytest.approx([100e-9, 300e-9], abs=0.2e-9)
    assert residue == pytest.approx([1.0, 1.0], abs=1e-6)


def test_a_code_without_its_own_sampling_edge_fails():
    table = _record([100e-9], [160e-9, 360e-9], [19, 237])
    with pytest.raises(MeasureError):
        converter.conversions(table, 1.2)


def test_a_turned_bisection_is_kept():
    assert bench.bisected(-0.0271, 0.15, 12) == -0.0271
    assert bench.bisected(0.149, 0.15, 12) == 0.149


def test_a_bisection_that_never_turned_fails_at_either_end():
    end = 0.15 - 0.3 / 2 ** 12 / 2
    for trip in (end, -end):
        with pytest.raises(MeasureError):
            bench.bisected(trip, 0.15, 12)
    with pytest.raises(MeasureError):
        bench.bisected(None, 0.15, 12)


def test_a_failing_bench_exits_non_zero():
    def main():
        raise MeasureError("no code")
    with pytest.raises(SystemExit) as stop:
        bench.command("dcstep", main)
    assert stop.value.code == 1


def test_a_sequencer_that_does_not_load_fails_the_run(tmp_path):
    deck = tmp_path / "missing.sp"
    deck.write_text("""missing sequencer library
Vclk clk 0 pulse(0 1.2 1n 50p 50p 3n 6.25n)
Ain [clk] [d_clk] bridge
.model bridge adc_bridge (in_low=0.6 in_high=0.6)
Alogic [d_clk] [d_out] nowhere
.model nowhere d_cosim (simulation="%s")
Aout [d_out] [out] back
.model back dac_bridge (out_low=0 out_high=1.2)
Rout out 0 1k
.control
tran 100p 20n
.endc
.end
""" % (tmp_path / "absent.so"))
    with pytest.raises(MeasureError, match="shared library|failed to load"):
        bench.run_ngspice(deck, "missing.log")


def test_offset_moves_the_lock_by_its_share_of_one_plus_a():
    assert converter.lock_shift(0.86, 3.72e-3) == pytest.approx(2e-3, rel=1e-9)
    assert converter.lock_shift(0.5, -3e-3) == pytest.approx(-2e-3, rel=1e-9)
    assert converter.lock_half_window(0.86) == pytest.approx(0.2688, abs=1e-4)
    assert converter.lock_half_window(0.8) > converter.lock_half_window(0.96)


@pytest.mark.parametrize("a, offset", [(-0.2, 1e-3), (0.0, 1e-3), (2.0, 1e-3), (float("nan"), 1e-3),
                                       (0.86, "5m"), (0.86, float("inf"))])
def test_lock_shift_refuses_what_no_loop_gives(a, offset):
    with pytest.raises(MeasureError):
        converter.lock_shift(a, offset)


# Loop's own k and w from a record

def _loop_table(k, w, threshold=0.6e-3, count=120, seed=5, vdd=1.2):
    """An ideal SAR loop drawn as a converter record, one conversion a 100 ns."""
    rng = np.random.default_rng(seed)
    steps = LSB * np.array([64, 32, 16, 8, 4, 2, 1, 0.5])
    step = 0.25e-9
    time = np.arange(0, (count + 1) * converter.CONVERSION, step)
    names = ["v(sample)", "v(cmpclk)", "v(code_valid)", "v(xadc.topp)", "v(xadc.topn)",
             "v(xadc.xcore.resp)", "v(xadc.xcore.resn)"] + converter.CODE_BITS
    table = {"time": time, **{name: np.zeros_like(time) for name in names}}
    top = np.zeros_like(time)
    held = np.zeros_like(time)

    def span(start, stop):
        return (time >= start) & (time < stop)

    stored = 0.0
    for n in range(count):
        start = n * converter.CONVERSION + 5e-9
        vin = rng.uniform(-0.9, 0.9)
        residue = k * stored + 0.2e-3
        table["v(sample)"][span(start, start + 30e-9)] = vdd
        held[span(start - 5e-9, start + 95e-9)] = residue
        level, code = vin, 0
        for index, weight in enumerate(steps):
            edge = start + 37.5e-9 + 6.25e-9 * index
            top[span(edge - 3.25e-9, edge + 3e-9)] = level
            table["v(cmpclk)"][span(edge, edge + 3e-9)] = vdd
            bit = level + w * residue > threshold
            level += -weight if bit else weight
            code = 2 * code + bit
        top[span(start + 37.5e-9 + 6.25e-9 * 7 + 3e-9, start + 100e-9)] = level
        table["v(code_valid)"][span(start + 88e-9, start + 94e-9)] = vdd
        for index, name in enumerate(converter.CODE_BITS):
            if (code >> (7 - index)) & 1:
                table[name][span(start + 87e-9, start + 94e-9)] = vdd
        stored = level
    table["v(xadc.topp)"] = 0.5 + top / 2
    table["v(xadc.topn)"] = 0.5 - top / 2
    table["v(xadc.xcore.resp)"] = 0.5 + held / 2
    table["v(xadc.xcore.resn)"] = 0.5 - held / 2
    return table


def test_loop_coefficient_finds_the_drawn_loop():
    k, w, a, (low, high) = converter.loop_coefficient(_loop_table(0.49, 1.95), 1.2)
    assert k == pytest.approx(0.49, abs=1e-3)
    assert low <= 1.95 <= high
    assert high - low < 0.1
    assert a == pytest.approx(0.49 * 1.95, abs=0.03)


def test_loop_coefficient_tells_a_weight_of_one_from_two():
    k, w, a, (low, high) = converter.loop_coefficient(_loop_table(0.5, 1.0), 1.2)
    assert k == pytest.approx(0.5, abs=1e-3)
    assert low <= 1.0 <= high
    assert a == pytest.approx(0.5, abs=0.03)


def test_an_inverted_residue_is_not_fitted():
    with pytest.raises(MeasureError, match="end of the grid"):
        converter.loop_coefficient(_loop_table(0.49, -1.95), 1.2)


def test_a_record_without_residue_nodes_fails():
    table = _loop_table(0.49, 1.95, count=8)
    del table["v(xadc.xcore.resn)"]
    with pytest.raises(MeasureError, match="resn"):
        converter.loop_coefficient(table, 1.2)


def test_a_garbled_residue_node_fails():
    table = _loop_table(0.49, 1.95, count=8)
    table["v(xadc.xcore.resp)"][100] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        converter.loop_coefficient(table, 1.2)


def test_a_conversion_with_a_missing_decision_fails():
    table = _loop_table(0.49, 1.95, count=8)
    clock = table["v(cmpclk)"]
    clock[(table["time"] > 140e-9) & (table["time"] < 150e-9)] = 0
    with pytest.raises(MeasureError, match="decisions"):
        converter.loop_coefficient(table, 1.2)


def test_sine_sources_give_the_differential_tone():
    positive, negative = converter.sine_sources(0.8, 273e3, 2e-9, np.pi / 2)
    fields_p = positive[4:-1].split()
    fields_n = negative[4:-1].split()
    assert positive.startswith("sin(") and negative.startswith("sin(")
    offset, amplitude, frequency, delay, _, degrees = map(float, fields_p)
    assert (offset, amplitude, frequency, delay, degrees) == pytest.approx((0.5, 0.4, 273e3, 2e-9, 90.0))
    assert float(fields_n[1]) == pytest.approx(-0.4)
    assert float(fields_n[0]) == pytest.approx(0.5)


def test_printed_loop_coefficient_names_every_figure(capsys):
    converter.print_loop_coefficient("bench", _loop_table(0.49, 1.95), 1.2)
    out = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.out.splitlines())
    assert list(figures) == ["loop_k", "loop_w", "loop_w_low", "loop_w_high", "loop_a"]
    assert float(figures["loop_k"]) == pytest.approx(0.49, abs=1e-3)
    assert float(figures["loop_w_low"]) <= 1.95 <= float(figures["loop_w_high"])
    assert out.err == ""


def test_an_open_weight_is_printed_as_a_reason_only(capsys):
    converter.print_loop_coefficient("bench", _loop_table(0.49, -1.95), 1.2)
    out = capsys.readouterr()
    assert out.out == ""
    assert out.err.startswith("bench: loop_k, loop_w and loop_a not printed: ")
