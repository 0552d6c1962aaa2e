#!/usr/bin/env python3
"""Wake-up from a cold start, power-down entered mid-conversion, its current, and wake-up onto a distant input."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kempas import bench, converter, measure, residue

# PD is held from the start with every node of the macro discharged, as after a
# long power-down. Its release at 60 ns acts at cycle 12, and the first
# conversion follows 74 cycles later.
COLD_RELEASE = 60e-9
FIRST_CONVERSION = 540.625e-9
BEFORE = 12
DOWN = 500e-9
WINDOW = 300e-9
AFTER = 12
LSB = converter.LSB

# the input moves from near -85 % to near +85 % of full scale while powered down,
# so that a sampling switch that fails after wake-up cannot reuse the old charge
# Both are placed where the loop locks onto that code. Placed by code number
# alone, the extracted core at slow_cold held a period-2 idle pattern of plus
# and minus two codes that never decays.
START_CODE = 19
WAKE_CODE = 237


def settled_wake(code_times, codes, release, expected, name):
    wake = measure.wake_ns(code_times, codes, release, tol_lsb=1.5, settled_count=10)
    settled = codes[-10:].mean()
    # a sampling switch that fails after the release would leave the code near
    # the old input, about 200 codes away; the untrimmed gain alone moves a code
    # near full scale by up to 8
    if abs(settled - expected) > 16:
        raise measure.MeasureError(f"{name}: settled code {settled:.2f} is far from the input's code {expected}")
    return wake, settled


def main():
    env = bench.environment()
    vdd = float(env["SIGNOFF_VDD"])
    vref = float(env["SIGNOFF_VREF"])
    positive, negative = converter.side_weights(env["SIGNOFF_DIR"])
    a, offset = residue.a_and_offset(env["SIGNOFF_DIR"], vdd, vref)
    shift = converter.lock_shift(a, offset)
    pd_rise = FIRST_CONVERSION + (BEFORE - 1) * converter.CONVERSION + 30e-9
    release = pd_rise + DOWN
    step = pd_rise + 100e-9
    stop = release + 80 * converter.PERIOD + AFTER * converter.CONVERSION

    start_level = converter.code_centre(START_CODE, positive, negative) + shift
    wake_level = converter.code_centre(WAKE_CODE, positive, negative) + shift
    pd = [(0, vdd), (COLD_RELEASE, vdd), (COLD_RELEASE + 50e-12, 0),
          (pd_rise, 0), (pd_rise + 50e-12, vdd), (release, vdd), (release + 50e-12, 0)]
    table = converter.run("wake", stop, [(step, wake_level)], start_level, pd)

    time = table["time"]
    currents = [table[name] for name in ("i(vdd)", "i(vref)", "i(vinp)", "i(vinn)")]
    pd_current = measure.mean_current_na(time, currents, release - WINDOW, release)

    sampled, code_times, codes, _ = converter.conversions(table, vdd)
    first = code_times < release
    cold, cold_settled = settled_wake(code_times[first], codes[first], COLD_RELEASE, START_CODE, "cold wake")
    warm, warm_settled = settled_wake(code_times, codes, release, WAKE_CODE, "wake")

    print(f"pd_current_na = {pd_current:.2f}")
    print(f"wake_ns = {cold:.1f}")
    print(f"wake_ns = {warm:.1f}")
    print(f"wake_cold_ns = {cold:.1f}")
    print(f"wake_from_conversion_ns = {warm:.1f}")
    print(f"settled_code_cold = {cold_settled:.3f}")
    print(f"settled_code = {warm_settled:.3f}")
    print(f"offset_mv = {1e3 * offset:.3f}")
    print(f"lock_shift_lsb = {shift / LSB:.4f}")
    for code in codes[first]:
        print(f"code_after_cold_wake = {code:.0f}")
    for code in codes[~first]:
        print(f"code_after_wake = {code:.0f}")


if __name__ == "__main__":
    bench.command("wake", main)
