#!/usr/bin/env python3
"""Power-down entered mid-conversion, its current, then wake-up onto a distant input."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kempas import bench, converter, measure

FIRST_CONVERSION = 246.875e-9
BEFORE = 3
DOWN = 500e-9
WINDOW = 300e-9
AFTER = 12
LSB = converter.LSB

# the input moves from near -85 % to near +85 % of full scale while powered down,
# so that a sampling switch that fails after wake-up cannot reuse the old charge
START_CODE = 19
WAKE_CODE = 237


def main():
    env = bench.environment()
    vdd = float(env["SIGNOFF_VDD"])
    pd_rise = FIRST_CONVERSION + (BEFORE - 1) * converter.CONVERSION + 30e-9
    release = pd_rise + DOWN
    step = pd_rise + 100e-9
    stop = release + 40 * converter.PERIOD + AFTER * converter.CONVERSION

    start_level = (START_CODE - 127.5) * LSB
    wake_level = (WAKE_CODE - 127.5) * LSB
    pd = [(0, 0), (pd_rise, 0), (pd_rise + 50e-12, vdd), (release, vdd), (release + 50e-12, 0)]
    table = converter.run("wake", stop, [(step, wake_level)], start_level, pd)

    time = table["time"]
    currents = [table[name] for name in ("i(vdd)", "i(vref)", "i(vinp)", "i(vinn)")]
    pd_current = measure.mean_current_na(time, currents, release - WINDOW, release)

    sampled, code_times, codes, residue = converter.conversions(table, vdd)
    wake = measure.wake_ns(code_times, codes, release, tol_lsb=1.5, settled_count=10)
    after = codes[code_times > release]
    settled = after[-10:].mean()
    if abs(settled - WAKE_CODE) > 8:
        raise measure.MeasureError(f"settled code {settled:.2f} is far from the input's code {WAKE_CODE}")
    before = codes[code_times < pd_rise]

    print(f"pd_current_na = {pd_current:.2f}")
    print(f"wake_ns = {wake:.1f}")
    print(f"settled_code = {settled:.3f}")
    print(f"codes_before_pd = {len(before)}")
    for code in after:
        print(f"code_after_wake = {code:.0f}")


if __name__ == "__main__":
    bench.command("wake", main)
