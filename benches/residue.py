#!/usr/bin/env python3
"""Residue coefficient a and comparator offsets per decision, core with the DAC as load."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kempas import bench, measure

LSB = 2.0 / 256
STORED = 4 * LSB
BRACKET = 0.15
STEPS = 12

# top-plate common mode before a decision, from the unit and an estimated 65 fF of
# top-plate parasitics; units switched on one side move it by half their share
UNIT_FF = 4 * 1.5 + 8 * 0.04
TOP_FF = 256 * UNIT_FF + 65.0


def common_mode(units):
    return 0.5 - 0.5 * units * UNIT_FF / TOP_FF


DECISIONS = {1: 0, 4: 224, 5: 240, 8: 254}
END_UNITS = 255


def search(name, decision, stored, vdd):
    cm = common_mode(DECISIONS[decision])
    end = common_mode(END_UNITS)
    resen = vdd if decision >= 5 else 0.0
    return f"""
alter vre dc = {resen}
alter vep dc = {end + stored / 2}
alter ven dc = {end - stored / 2}
set lo = {-BRACKET}
set hi = {BRACKET}
repeat {STEPS}
  let mid = ($lo + $hi) / 2
  set midv = "$&mid"
  let vp = {cm} + mid / 2
  let vn = {cm} - mid / 2
  alter vxp dc = vp
  alter vxn dc = vn
  tran 20p 20.3n
  meas tran decided find v(outp) at=20.2n
  if decided > {vdd / 2}
    set hi = "$midv"
  else
    set lo = "$midv"
  end
  destroy all
end
let trip = ($lo + $hi) / 2
echo "trip_{name} = $&trip"
"""


def main():
    env = bench.environment()
    vdd = float(env["SIGNOFF_VDD"])
    end = common_mode(END_UNITS)
    body = (Path(__file__).with_name("residue_body.sp").read_text()
            + f".ic v(xc.resp)={end} v(xc.resn)={end}\n"
            + ".option method=gear reltol=1e-4\n.control\n")
    for decision in DECISIONS:
        for sign, stored in (("plus", STORED), ("minus", -STORED)):
            body += search(f"d{decision}_{sign}", decision, stored, vdd)
    body += ".endc\n"

    deck = bench.write_deck(env["SIGNOFF_DIR"], "residue.sp", "residue bisection", body)
    trips = bench.echoed(bench.run_ngspice(deck, "residue.log"), "trip_")
    for decision in DECISIONS:
        for sign in ("plus", "minus"):
            key = f"d{decision}_{sign}"
            trips[key] = bench.bisected(trips.get(key), BRACKET, STEPS)

    for decision in DECISIONS:
        plus, minus = trips[f"d{decision}_plus"], trips[f"d{decision}_minus"]
        a = measure.residue_a(plus, minus, STORED, -STORED)
        offset_mv = 1e3 * (plus + minus) / 2
        if decision >= 5:
            print(f"a = {a:.4f}")
        print(f"a_d{decision} = {a:.4f}")
        print(f"offset_d{decision}_mv = {offset_mv:.3f}")
    shift = 1e3 * ((trips["d5_plus"] + trips["d5_minus"]) - (trips["d4_plus"] + trips["d4_minus"])) / 2
    print(f"offset_shift_d4_d5_mv = {shift:.3f}")


if __name__ == "__main__":
    bench.command("residue", main)
