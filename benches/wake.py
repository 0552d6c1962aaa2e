#!/usr/bin/env python3
"""Wake-up from a cold start and from power-down entered mid-conversion, onto inputs near both ends and near 30 % of full scale."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kempas import bench, converter, measure, model, residue

# PD is held from the start with every node of the macro discharged, as after a
# long power-down. Its release at 60 ns acts at cycle 12.
COLD_RELEASE = 60e-9
LSB = converter.LSB

# From release to the first kept conversion: 2 or 3 synchroniser cycles, the
# 2-cycle gap, the 64-cycle ramp and the discarded conversion of the restore.
FIRST_AFTER_RELEASE = 84 * converter.PERIOD

# Conversions kept after each wake, and the codes that give the settled one.
# An even count, since a DC input can hold a period-2 idle pattern.
KEPT = 6
SETTLED = 4

# Power-down starts 30 ns into the last conversion of each wake. The first one
# lasts long enough to measure the current over its last 300 ns.
INTO_CONVERSION = 30e-9
DOWN = [500e-9, 100e-9, 100e-9]
WINDOW = 300e-9

# Wake inputs, each placed where the loop locks onto that code. The input
# moves while powered down, so that a sampling switch that fails after wake-up
# would keep the old charge, and the restore meets every part of the range.
WAKE_CODES = [19, 237, 90, 166]


def first_kept(code_times, release):
    after = np.flatnonzero(code_times > release)
    if after.size < KEPT:
        raise measure.MeasureError(f"{after.size} codes follow the release at {release * 1e9:.1f} ns, {KEPT} expected")
    return after[0]


def settled_wake(code_times, codes, release, expected):
    inside = (code_times > release) & (code_times < release + FIRST_AFTER_RELEASE + (KEPT + 1) * converter.CONVERSION)
    wake = measure.wake_ns(code_times[inside], codes[inside], release, tol_lsb=1.5, settled_count=SETTLED)
    settled = codes[inside][-SETTLED:].mean()
    # a sampling switch that fails after the release would leave the code near
    # the old input, far away; the untrimmed gain alone moves a code near full
    # scale by up to 8
    if abs(settled - expected) > 16:
        raise measure.MeasureError(f"settled code {settled:.2f} after the wake at {release * 1e9:.1f} ns "
                                   f"is far from the input's code {expected}")
    return wake, settled


def schedule(vdd, levels):
    """Release times, the PD source's points and the input's changes."""
    releases = [COLD_RELEASE]
    pd = [(0, vdd), (COLD_RELEASE, vdd), (COLD_RELEASE + 50e-12, 0)]
    changes = []
    for down, level in zip(DOWN, levels[1:]):
        last_start = releases[-1] + FIRST_AFTER_RELEASE + (KEPT - 1) * converter.CONVERSION
        pd_rise = last_start + INTO_CONVERSION
        release = pd_rise + down
        pd += [(pd_rise, 0), (pd_rise + 50e-12, vdd), (release, vdd), (release + 50e-12, 0)]
        changes.append((pd_rise + 50e-9, level))
        releases.append(release)
    return releases, pd, changes


def main():
    env = bench.environment()
    vdd = float(env["SIGNOFF_VDD"])
    vref = float(env["SIGNOFF_VREF"])
    positive, negative, gain = converter.side_weights(env["SIGNOFF_DIR"])
    a, offset = residue.a_and_offset(env["SIGNOFF_DIR"], vdd, vref)
    shift = converter.lock_shift(a, offset)
    levels = [converter.code_centre(code, positive, negative) + shift for code in WAKE_CODES]

    releases, pd, changes = schedule(vdd, levels)
    stop = releases[-1] + FIRST_AFTER_RELEASE + (KEPT + 0.5) * converter.CONVERSION
    table = converter.run("wake", stop, changes, levels[0], pd)

    time = table["time"]
    currents = [table[name] for name in ("i(vdd)", "i(vref)", "i(vinp)", "i(vinn)")]
    # The row takes the operating point that a long power-down settles to. In
    # the window before the second release the floating top plates still
    # drift, and their charge through the DAC halves on VREF runs back into
    # the reference, so the window is printed beside it.
    window = releases[1] - WINDOW, releases[1]
    window_parts = {name: measure.mean_current_na(time, part, *window)
                    for name, part in (("vdd", currents[:1]), ("vref", currents[1:2]), ("inputs", currents[2:]))}
    settled = converter.power_down_currents(env["SIGNOFF_DIR"], levels[1])
    pd_parts = {"vdd": measure.settled_current_na([settled["vdd"]]),
                "vref": measure.settled_current_na([settled["vref"]]),
                "inputs": measure.settled_current_na([settled["inp"], settled["inn"]])}
    pd_current = measure.settled_current_na(list(settled.values()))

    sampled, code_times, codes, plates = converter.conversions(table, vdd)
    residue_cm = (table["v(xadc.xcore.resp)"] + table["v(xadc.xcore.resn)"]) / 2
    top_cm = (table["v(xadc.topp)"] + table["v(xadc.topn)"]) / 2
    decisions = converter.decision_times(table, vdd, sampled, code_times)

    # the ideal loop from a cleared residue, on the same input, its residue
    # taken to the top plates
    ideal = [gain * model.convert([level], positive, negative, a, offset)[1][0] / LSB for level in levels]

    print(f"pd_current_na = {pd_current:.2f}")
    for name, value in pd_parts.items():
        print(f"pd_{name}_na = {value:.2f}")
    for name, value in window_parts.items():
        print(f"pd_window_{name}_na = {value:.2f}")
    print(f"offset_mv = {1e3 * offset:.3f}")
    print(f"lock_shift_lsb = {shift / LSB:.4f}")
    for release, code, ideal_residue in zip(releases, WAKE_CODES, ideal):
        wake, settled = settled_wake(code_times, codes, release, code)
        first = first_kept(code_times, release)
        # Mean over the first kept conversion's eight decisions, because the
        # top plates' common mode steps by several mV after the MSB in every
        # conversion, restored or not.
        cm_gap = np.mean(np.interp(decisions[first], time, residue_cm - top_cm))
        print(f"wake_ns = {wake:.1f}")
        print(f"wake_ns_{code} = {wake:.1f}")
        print(f"settled_code_{code} = {settled:.3f}")
        print(f"first_code_ns = {1e9 * (code_times[first] - release):.1f}")
        print(f"first_error_lsb = {plates[first] - ideal_residue:.3f}")
        print(f"restore_cm_mv = {1e3 * cm_gap:.2f}")
        for value in codes[first:first + KEPT]:
            print(f"code_after_wake_{code} = {value:.0f}")


if __name__ == "__main__":
    bench.command("wake", main)
