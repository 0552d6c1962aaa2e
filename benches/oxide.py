#!/usr/bin/env python3
"""Oxide voltage of every boosted switch and the clear switches' middle node through a wake and conversions."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kempas import bench, converter, measure

# A cold wake onto code 237, where INN sits near 75 mV, then four conversions.
RELEASE = 60e-9
CODE = 237
STOP = 1.1e-6

# gate and both ends of each boosted switch
SWITCHES = {
    "sample_p": ("xadc.xswp.gate", "inp", "xadc.topp"),
    "sample_n": ("xadc.xswn.gate", "inn", "xadc.topn"),
    "share_p": ("xadc.xcore.xsp_gate", "xadc.topp", "xadc.xcore.resp"),
    "share_n": ("xadc.xcore.xsn_gate", "xadc.topn", "xadc.xcore.resn"),
    "clear_p": ("xadc.xcore.xclp_gate", "xadc.xcore.resp", "xadc.middle"),
    "clear_n": ("xadc.xcore.xcln_gate", "xadc.xcore.resn", "xadc.middle"),
}
RATING = 1.32


def main():
    env = bench.environment()
    vdd = float(env["SIGNOFF_VDD"])
    positive, negative, _ = converter.side_weights(env["SIGNOFF_DIR"])
    level = converter.code_centre(CODE, positive, negative)
    nodes = sorted({node for names in SWITCHES.values() for node in names})
    extra = [f"v({node})" for node in nodes]
    pd = [(0, vdd), (RELEASE, vdd), (RELEASE + 50e-12, 0)]
    table = converter.run("oxide", STOP, [], level, pd, extra=extra)

    _, _, codes, _ = converter.conversions(table, vdd)
    if codes.size < 3:
        raise measure.MeasureError(f"only {codes.size} codes after the wake")

    worst = 0.0
    for name, (gate, first, second) in SWITCHES.items():
        stress = max(np.max(np.abs(table[f"v({gate})"] - table[f"v({end})"])) for end in (first, second))
        worst = max(worst, stress)
        print(f"oxide_{name}_v = {stress:.3f}")
    print(f"oxide_v = {worst:.3f}")
    print(f"oxide_rating_v = {RATING:.2f}")
    print(f"middle_lowest_v = {np.min(table['v(xadc.middle)']):.3f}")
    print(f"middle_highest_v = {np.max(table['v(xadc.middle)']):.3f}")
    for code in codes:
        print(f"code = {code:.0f}")


if __name__ == "__main__":
    bench.command("oxide", main)
