#!/usr/bin/env python3
"""Wake-up from a cold start onto a held DC input between the centres of two codes."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kempas import bench, converter, measure

# PD is held from the start with every node of the macro discharged, as after a
# long power-down, and released at 60 ns, as in the wake bench.
RELEASE = 60e-9

# The input, 0.2989 V differential (near +30 % of full scale), lies between
# the code centres of 166 and 167. A loop with a under 1 settles there onto
# one code or onto the two in turn; one with a above 1 can hold a pattern that
# grows by about a code a conversion.
INPUT = 0.2989

# The wake row's limits: 1 us from release, then every code within 1.5 LSB of
# the settled code, which is the mean of the codes judged.
SETTLE = 1e-6
TOLERANCE_LSB = 1.5
# codes judged after SETTLE, an even count since the input may hold a
# period-2 pattern; a growing one reached 2.5 codes off within six
JUDGED = 8


def judged(code_times, codes):
    """The settled code and the largest distance from it, in LSB, of the
    JUDGED codes valid after SETTLE from release."""
    late = code_times > RELEASE + SETTLE
    if np.count_nonzero(late) < JUDGED:
        raise measure.MeasureError(f"{np.count_nonzero(late)} codes follow the 1 us after the release, "
                                   f"{JUDGED} expected")
    kept = np.asarray(codes)[late][:JUDGED].astype(float)
    settled = kept.mean()
    return settled, float(np.max(np.abs(kept - settled)))


def main():
    env = bench.environment()
    vdd = float(env["SIGNOFF_VDD"])

    pd = [(0, vdd), (RELEASE, vdd), (RELEASE + 50e-12, 0)]
    stop = RELEASE + SETTLE + (JUDGED + 0.5) * converter.CONVERSION
    table = converter.run("wake_held", stop, [], INPUT, pd)
    _, code_times, codes, plates = converter.conversions(table, vdd)

    settled, deviation = judged(code_times, codes)
    late = code_times > RELEASE + SETTLE
    print(f"input_v = {INPUT:.5f}")
    print(f"settled_code = {settled:.3f}")
    print(f"deviation_lsb = {deviation:.3f}")
    print(f"residue_peak_lsb = {np.max(np.abs(plates[late][:JUDGED])):.3f}")
    for value in codes[code_times > RELEASE]:
        print(f"code_after_release = {value:.0f}")
    try:
        wake = measure.wake_ns(code_times, codes, RELEASE, tol_lsb=TOLERANCE_LSB, settled_count=JUDGED)
    except measure.MeasureError as reason:
        print(f"wake_held: wake_ns not printed: {reason}", file=sys.stderr)
    else:
        print(f"wake_ns = {wake:.1f}")
    converter.print_loop_coefficient("wake_held", table, vdd)


if __name__ == "__main__":
    bench.command("wake_held", main)
