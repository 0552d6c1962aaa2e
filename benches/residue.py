#!/usr/bin/env python3
"""Residue coefficient a, comparator offset and clear, core with the DAC as load."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kempas import bench, measure, residue
from kempas.residue import (BEFORE_EIGHT, COMMON, COMMON_SHIFT, NEAR_EIGHT, NEAR_MINUS, NEAR_OFFSET, QUICK_A,
                            SHIFT_EIGHT, STORED, WIDE, WIDE_EIGHT)


def clear_check(vdd, vref, t):
    """A large error of either sign stored by SHARE, then CLEAR.

    The usual CLEAR before SHARE is left out, because a bootstrapped switch
    needs more than the 4 ns between them at slow_cold to recharge, where the
    converter gives it a whole conversion.
    """
    spans = [(t["clear_again"], t["clear_again_end"]), (residue.PARKED, residue.PARKED + 3)]
    pwl = residue.pulses(str(vdd), spans)[4:-1]
    text = ""
    for sign, stored in (("plus", 16 * residue.LSB), ("minus", -16 * residue.LSB)):
        text += f"""
alterparam residue_cm = {COMMON}
alterparam top_p = {COMMON + stored / 2}
alterparam top_n = {COMMON - stored / 2}
reset
{residue.bottom_state("", t)}
alter @vcl[pwl] = [ {pwl} ]
{residue.inputs(COMMON, stored, 0, t)}
tran 20p {t['clear_again_end'] + 0.6:.4g}n 0 {residue.MAX_STEP}
let residue = v(xc.resp) - v(xc.resn)
meas tran stored_{sign} find residue at={t['clear_again'] - 0.1:.4g}n
meas tran left_{sign} find residue at={t['clear_again_end'] + 0.5:.4g}n
echo "clear_stored_{sign} = $&stored_{sign}"
echo "clear_left_{sign} = $&left_{sign}"
destroy all
"""
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--full-cycle", action="store_true", help="CLEAR and SHARE high for a whole cycle")
    options = parser.parse_args()
    phase = residue.FULL_PHASE if options.full_cycle else residue.HALF_PHASE

    env = bench.environment()
    vdd = float(env["SIGNOFF_VDD"])
    vref = float(env["SIGNOFF_VREF"])

    # name: (bits before the decision, common mode, stored error, centre, bracket)
    searches = {
        "d1_plus": ("", COMMON, STORED, f"{-QUICK_A * STORED}", WIDE),
        "d1_minus": ("", COMMON, -STORED, f"trip_d1_plus + {2 * QUICK_A * STORED}", NEAR_MINUS),
        "d8_plus": (BEFORE_EIGHT, COMMON, STORED, f"{SHIFT_EIGHT} + trip_d1_plus", WIDE_EIGHT),
        "d8_minus": (BEFORE_EIGHT, COMMON, -STORED, "trip_d8_plus + trip_d1_minus - trip_d1_plus", NEAR_EIGHT),
        "cm_low": ("", COMMON - COMMON_SHIFT, 0.0, "(trip_d1_plus + trip_d1_minus) / 2", NEAR_OFFSET),
        "cm_high": ("", COMMON + COMMON_SHIFT, 0.0, "(trip_d1_plus + trip_d1_minus) / 2", NEAR_OFFSET),
    }
    trips, log = residue.run(env["SIGNOFF_DIR"], "residue", searches, vdd, vref, phase,
                             extra=lambda t: clear_check(vdd, vref, t))
    trips["d8_plus"] -= SHIFT_EIGHT
    trips["d8_minus"] -= SHIFT_EIGHT
    cleared = bench.echoed(log, "clear_")
    missing = {"stored_plus", "stored_minus", "left_plus", "left_minus"} - set(cleared)
    if missing:
        raise measure.MeasureError("no %s was echoed" % ", ".join(sorted(missing)))

    for decision in (1, 8):
        plus, minus = trips[f"d{decision}_plus"], trips[f"d{decision}_minus"]
        a = measure.residue_a(plus, minus, STORED, -STORED)
        print(f"a = {a:.4f}")
        print(f"a_d{decision} = {a:.4f}")
    offset = (trips["d1_plus"] + trips["d1_minus"]) / 2
    change = max(abs(trips[f"cm_{label}"] - offset) for label in ("low", "high"))
    print(f"offset_mv = {1e3 * offset:.3f}")
    print(f"offset_cm_change_mv = {1e3 * change:.3f}")

    # what CLEAR leaves of the old residue, apart from the charge it injects itself
    left = (cleared["left_plus"] - cleared["left_minus"]) / (cleared["stored_plus"] - cleared["stored_minus"])
    injected = (cleared["left_plus"] + cleared["left_minus"]) / 2
    print(f"clear_left_pct = {100 * left:.3f}")
    print(f"clear_injection_mv = {1e3 * injected:.3f}")


if __name__ == "__main__":
    bench.command("residue", main)
