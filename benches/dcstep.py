#!/usr/bin/env python3
"""Four DC steps and a step between two codes through the whole converter on transistors."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kempas import bench, converter, measure

# first conversion (cycle 0 rising edge) after reset, the 64-cycle wait and the
# residue restore
FIRST_CONVERSION = 496.875e-9
WARMUP = 2
PER_STEP = 6
LSB = converter.LSB

# codes near -85 %, -30 %, +30 % and +85 % of full scale, each placed on the
# centre that the simulated DAC weights predict
STEP_CODES = [19, 90, 166, 237]
# between codes 110 and 111, where a working loop alternates and a dead or
# inverted one holds a single code
MIDWAY = (110, 111)
# a DC input locks onto a code within 0.5 / (1 + a) LSB of its centre
A_NOMINAL = 0.86
LOCK = 0.5 / (1 + A_NOMINAL)


def schedule(positive, negative):
    centres = [converter.code_centre(code, positive, negative) for code in STEP_CODES]
    midway = sum(converter.code_centre(code, positive, negative) for code in MIDWAY) / 2
    names = [str(code) for code in STEP_CODES] + ["midway"]
    labels = ["warmup"] * WARMUP
    levels = [centres[0]] * WARMUP
    for name, level in zip(names, centres + [midway]):
        labels += [name] * PER_STEP
        levels += [level] * PER_STEP
    return labels, np.array(levels), centres, midway


def main():
    env = bench.environment()
    vdd = float(env["SIGNOFF_VDD"])
    vref = float(os.environ.get("SIGNOFF_VREF", "1.0"))
    positive, negative = converter.side_weights(env["SIGNOFF_DIR"])
    labels, levels, centres, midway_level = schedule(positive, negative)
    count = len(labels)
    starts = FIRST_CONVERSION + converter.CONVERSION * np.arange(count)

    # inputs move at cycle 14 of the conversion before, after its last decision
    changes = [(starts[n] - 2 * converter.PERIOD, levels[n])
               for n in range(1, count) if levels[n] != levels[n - 1]]
    stop = starts[-1] + 15 * converter.PERIOD
    table = converter.run("dcstep", stop, changes, levels[0], [(0, 0)])

    sampled, code_times, codes, residue = converter.conversions(table, vdd)
    expected = starts + 5.5 * converter.PERIOD
    if len(sampled) != count or len(codes) != count or np.max(np.abs(sampled - expected)) > 1e-9:
        raise measure.MeasureError("conversions are not where the schedule put them")

    kept = np.array([label != "warmup" for label in labels])
    error = measure.code_error_lsb(codes[kept], levels[kept], vref=1.0)
    means = measure.step_means(codes[kept], np.array(labels)[kept], discard=1)
    inl = measure.inl_lsb(centres, means[:len(STEP_CODES)])
    midway = abs(means[-1] - sum(MIDWAY) / 2)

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
    for code, centre, mean in zip(STEP_CODES, centres, means):
        print(f"step_mean_{code} = {mean:.4f}")
        print(f"step_input_lsb_{code} = {centre / LSB:.4f}")
        print(f"clearance_lsb = {LOCK:.3f}")
    print(f"step_mean_midway = {means[-1]:.4f}")
    print(f"step_input_lsb_midway = {midway_level / LSB:.4f}")
    print(f"dac_gain = {(np.sum(positive) + np.sum(negative)) / (255 * LSB):.5f}")
    for value in residue[kept]:
        print(f"residue_lsb = {value:.3f}")


if __name__ == "__main__":
    bench.command("dcstep", main)
