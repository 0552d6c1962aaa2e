#!/usr/bin/env python3
"""Four DC steps and a step between two codes through the whole converter on transistors."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kempas import bench, converter, measure, model, residue

# first conversion (cycle 0 rising edge) after reset, the 64-cycle wait and the
# discarded conversion of the restore
FIRST_CONVERSION = 546.875e-9
WARMUP = 1
PER_STEP = 6
LSB = converter.LSB

# codes near -85 %, -30 %, +30 % and +85 % of full scale, each placed where
# the loop locks onto it
STEP_CODES = [19, 90, 166, 237]
# between codes 110 and 111, where a working loop alternates and a dead or
# inverted one holds a single code
# It keeps six conversions, because the loop's period-2 idle patterns (codes
# c - A and c + A) average out only over an even count; over five the mean
# of a live loop was 0.3 LSB off.
MIDWAY = (110, 111)
MIDWAY_CONVERSIONS = 7


def schedule(positive, negative, shift):
    centres = [converter.code_centre(code, positive, negative) + shift for code in STEP_CODES]
    midway = sum(converter.code_centre(code, positive, negative) for code in MIDWAY) / 2 + shift
    names = [str(code) for code in STEP_CODES] + ["midway"]
    labels = ["warmup"] * WARMUP
    levels = [centres[0]] * WARMUP
    for name, level in zip(names, centres + [midway]):
        count = MIDWAY_CONVERSIONS if name == "midway" else PER_STEP
        labels += [name] * count
        levels += [level] * count
    return labels, np.array(levels), centres, midway


def main():
    env = bench.environment()
    vdd = float(env["SIGNOFF_VDD"])
    vref = float(env["SIGNOFF_VREF"])
    positive, negative, gain = converter.side_weights(env["SIGNOFF_DIR"])
    a, offset = residue.a_and_offset(env["SIGNOFF_DIR"], vdd, vref)
    shift = converter.lock_shift(a, offset)
    labels, levels, centres, midway_level = schedule(positive, negative, shift)
    count = len(labels)
    starts = FIRST_CONVERSION + converter.CONVERSION * np.arange(count)

    # inputs move at cycle 14 of the conversion before, after its last decision
    changes = [(starts[n] - 2 * converter.PERIOD, levels[n])
               for n in range(1, count) if levels[n] != levels[n - 1]]
    stop = starts[-1] + 15 * converter.PERIOD
    table = converter.run("dcstep", stop, changes, levels[0], [(0, 0)])

    sampled, code_times, codes, plates = converter.conversions(table, vdd)
    expected = starts + 5.5 * converter.PERIOD
    if len(sampled) != count or len(codes) != count or np.max(np.abs(sampled - expected)) > 1e-9:
        raise measure.MeasureError("conversions are not where the schedule put them")

    kept = np.array([label != "warmup" for label in labels])
    error = measure.code_error_lsb(codes[kept], levels[kept], vref=1.0)
    means = measure.step_means(codes[kept], np.array(labels)[kept], discard=1)
    inl = measure.inl_lsb(centres, means[:len(STEP_CODES)])
    midway = abs(means[-1] - sum(MIDWAY) / 2)

    # the model on the same inputs, noise off, since devices are silent in a transient
    model_codes, _ = model.convert(levels, positive, negative, a, offset)
    model_means = measure.step_means(model_codes[kept], np.array(labels)[kept], discard=1)
    model_error = float(np.max(np.abs(model_means - means)))

    time = table["time"]
    decisions = measure.crossings(time, table["v(cmpclk)"], vdd / 2, rising=True)
    common = (table["v(xadc.topp)"] + table["v(xadc.topn)"]) / 2
    spread = measure.decision_spread(time, common, decisions, list(zip(sampled[kept], code_times[kept])))

    rises = measure.crossings(time, table["v(sample)"], vdd / 2, rising=True)
    rises = rises[rises > FIRST_CONVERSION]
    window = rises[WARMUP], rises[-1]
    power = measure.average_power_uw(time, [(vdd, table["i(vdd)"]), (vref, table["i(vref)"])], *window)

    print(f"code_error_lsb = {error:.4f}")
    print(f"inl_lsb = {inl:.4f}")
    print(f"power_uw = {power:.2f}")
    print(f"midway_error_lsb = {midway:.4f}")
    print(f"cm_spread_mv = {1e3 * spread:.3f}")
    print(f"model_error_lsb = {model_error:.4f}")
    print(f"offset_mv = {1e3 * offset:.3f}")
    print(f"a_decision_1 = {a:.4f}")
    converter.print_loop_coefficient("dcstep", table, vdd)
    print(f"lock_shift_lsb = {shift / LSB:.4f}")
    print(f"clearance_lsb = {converter.lock_half_window(a):.3f}")
    for code, centre, mean in zip(STEP_CODES, centres, means):
        print(f"step_mean_{code} = {mean:.4f}")
        print(f"step_input_lsb_{code} = {centre / LSB:.4f}")
    print(f"step_mean_midway = {means[-1]:.4f}")
    for name, mean in zip([str(code) for code in STEP_CODES] + ["midway"], model_means):
        print(f"model_step_mean_{name} = {mean:.4f}")
    print(f"step_input_lsb_midway = {midway_level / LSB:.4f}")
    print(f"dac_gain = {(np.sum(positive) + np.sum(negative)) / (255 * LSB):.5f}")
    print(f"sampling_gain = {gain:.5f}")
    for value in plates[kept]:
        print(f"residue_lsb = {value:.3f}")


if __name__ == "__main__":
    bench.command("dcstep", main)
