#!/usr/bin/env python3
"""Residue coefficient a, comparator offset and clear, core with the DAC as load."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kempas import bench, measure

LSB = 2.0 / 256
STORED = 4 * LSB

# Bisection brackets (half-width in V, steps). Decision 1 is searched over the
# whole bracket, decision 8 and the common-mode steps around what decision 1 found.
WIDE = (0.1, 12)
NEAR_EIGHT = (0.03, 10)
NEAR_OFFSET = (0.008, 8)
COMMON = 0.5
COMMON_SHIFT = 0.05
EDGE = 0.1

# Decision 8 comes after bits 7 to 1 of code 0xAA. A decided 1 takes the P side's
# upper half down and the N side's lower half up, which lowers the differential
# by the weight, so the sampled input is raised by the same amount.
BEFORE_EIGHT = "1010101"
SHIFT_EIGHT = sum((1 if bit == "1" else -1) * 2.0 ** (6 - index) * LSB
                  for index, bit in enumerate(BEFORE_EIGHT))

# CLEAR and SHARE get the high half of a clock cycle less its edges, or a whole
# cycle with --full-cycle, a crossing run that shows whether they settle
HALF_PHASE = 3.0
FULL_PHASE = 6.15

# The second CLEAR pulse of the source waits past the end of every run, so
# that the source keeps one PWL length when the clear check moves it in.
PARKED = 200.0


def timeline(phase):
    """Event times in ns: E sampled, CLEAR, SHARE, x sampled, bottom plates switched, decision."""
    t = {"sample_end": 6.0, "clear": 6.6}
    t["clear_end"] = t["clear"] + phase
    t["share"] = t["clear_end"] + 0.6
    t["share_end"] = t["share"] + phase
    t["move"] = t["share_end"] + 0.1
    t["sample"] = t["move"] + 1.1
    t["sample_end_x"] = t["sample"] + 12.0
    t["switch"] = t["sample_end_x"] + 0.4
    t["decide"] = t["switch"] + 2.0
    t["read"] = t["decide"] + 3.0
    t["clear_again"] = t["share_end"] + 0.6
    t["clear_again_end"] = t["clear_again"] + phase
    return t


def pulses(high, spans, start_high=False):
    """PWL text of a control that is high over each (start, end) span, in ns."""
    points = [(0.0, high if start_high else "0")]
    for start, end in spans:
        if start > 0:
            points += [(start, "0"), (start + EDGE, high)]
        points += [(end, high), (end + EDGE, "0")]
    return "pwl(" + " ".join(f"{time:.4g}n {level}" for time, level in points) + ")"


BODY = """
Vdd vdda 0 {{vdd}}

* controls from the bench, 100 ps edges
* SAMPLE starts low, because a bootstrapped switch that is on has no defined
* operating point. E is sampled, CLEAR and SHARE store it, the decision input
* x is sampled, the bottom plates take their state, and one decision is made.
Vsa sa 0 {sample}
Vcl cl 0 {clear}
Vsh sh 0 {share}
Vck ck 0 pwl(0 0 {decide:.4g}n 0 {rise:.4g}n {{vdd}})

* inputs from 50 ohm sources, 1 ns edges
Vinp inp_src 0 pwl(0 {common} 1n {common} 2n {common})
Vinn inn_src 0 pwl(0 {common} 1n {common} 2n {common})
Rinp inp_src inp 50
Rinn inn_src inn 50
XSWP vdda 0 sa inp topp kempas_bootsw
XSWN vdda 0 sa inn topn kempas_bootsw

* DAC, bottom plates from the bench
{bottoms}
XDP topp hp7 hp6 hp5 hp4 hp3 hp2 hp1 lp7 lp6 lp5 lp4 lp3 lp2 lp1 bp0 0 kempas_cdac
XDN topn hn7 hn6 hn5 hn4 hn3 hn2 hn1 ln7 ln6 ln5 ln4 ln3 ln2 ln1 bn0 0 kempas_cdac

XC vdda 0 ck sh cl topp topn outp outn kempas_core
* The top plates start at E, because the sampling switches need about 12 ns to
* settle a step at slow_cold.
.param residue_cm = {common} top_p = {common} top_n = {common}
.ic v(xc.resp)={{residue_cm}} v(xc.resn)={{residue_cm}} v(xc.middle)={{residue_cm}} v(topp)={{top_p}} v(topn)={{top_n}}
.nodeset v(xc.ref)=0.5
.option method=gear reltol=1e-4
.control
"""


def bottom_sources(vref):
    lines = []
    for side in "pn":
        lines += [f"Vh{side}{bit} h{side}{bit} 0 pwl(0 {vref} 1n {vref} 2n {vref})" for bit in range(7, 0, -1)]
        lines += [f"Vl{side}{bit} l{side}{bit} 0 pwl(0 0 1n 0 2n 0)" for bit in range(7, 0, -1)]
        lines.append(f"Vb{side}0 b{side}0 0 {vref}")
    return "\n".join(lines)


def bottom_state(bits, vref, t):
    """Bottom plates at rest, then switched after x is sampled for each decided bit."""
    at, after = t["switch"], t["switch"] + EDGE
    lines = []
    for index in range(7):
        bit = 7 - index
        decided = bits[index] if index < len(bits) else None
        moves = {("p", "h"): decided == "1", ("n", "l"): decided == "1",
                 ("n", "h"): decided == "0", ("p", "l"): decided == "0"}
        for (side, half), moved in moves.items():
            rest = vref if half == "h" else 0.0
            end = (vref - rest) if moved else rest
            lines.append(f"alter @v{half}{side}{bit}[pwl] = [ 0 {rest} {at:.4g}n {rest} {after:.4g}n {end} ]")
    return "\n".join(lines)


def inputs(common, stored, decided, t):
    """PWL vectors of both inputs: E first, then the decision input."""
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        lines.append(f"let e{side} = {common} + {sign} * ({stored}) / 2")
        lines.append(f"let x{side} = {common} + {sign} * ({decided}) / 2")
        lines.append(f"alter @vin{side}[pwl] = [ 0 $&e{side} {t['move']:.4g}n $&e{side} "
                     f"{t['move'] + 1:.4g}n $&x{side} ]")
    return "\n".join(lines)


def search(name, bits, common, stored, centre, bracket, vdd, vref, t):
    """Bisection for the input x at which the comparator turns, around centre (a
    control-language expression); echoes the trip and the centre."""
    half, steps = bracket
    return f"""
alterparam residue_cm = {common}
alterparam top_p = {common + stored / 2}
alterparam top_n = {common - stored / 2}
reset
{bottom_state(bits, vref, t)}
let centre_{name} = {centre}
let start = centre_{name} - {half}
set lo = "$&start"
let start = centre_{name} + {half}
set hi = "$&start"
repeat {steps}
  let mid = ($lo + $hi) / 2
  set midv = "$&mid"
  {inputs(common, stored, "mid", t)}
  tran 20p {t['read'] + 0.2:.4g}n 0 100p
  meas tran decided find v(outp) at={t['read']:.4g}n
  if decided > {vdd / 2}
    set hi = "$midv"
  else
    set lo = "$midv"
  end
  destroy all
end
let trip_{name} = ($lo + $hi) / 2
echo "trip_{name} = $&trip_{name}"
echo "centre_{name} = $&centre_{name}"
"""


def clear_check(vdd, vref, t):
    """A large error of either sign stored by SHARE, then CLEAR.

    The usual CLEAR before SHARE is left out, because a bootstrapped switch
    needs more than the 4 ns between them at slow_cold to recharge, where the
    converter gives it a whole conversion.
    """
    spans = [(t["clear_again"], t["clear_again_end"]), (PARKED, PARKED + 3)]
    pwl = pulses(str(vdd), spans)[4:-1]
    text = ""
    for sign, stored in (("plus", 16 * LSB), ("minus", -16 * LSB)):
        text += f"""
alterparam residue_cm = {COMMON}
alterparam top_p = {COMMON + stored / 2}
alterparam top_n = {COMMON - stored / 2}
reset
{bottom_state("", vref, t)}
alter @vcl[pwl] = [ {pwl} ]
{inputs(COMMON, stored, 0, t)}
tran 20p {t['clear_again_end'] + 0.6:.4g}n 0 100p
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
    parser.add_argument("--full-cycle", action="store_true", help="CLEAR and SHARE high for a whole clock cycle")
    options = parser.parse_args()
    t = timeline(FULL_PHASE if options.full_cycle else HALF_PHASE)

    env = bench.environment()
    vdd = float(env["SIGNOFF_VDD"])
    vref = float(env.get("SIGNOFF_VREF", 1.0))
    high = "{vdd}"
    body = BODY.format(
        sample=pulses(high, [(0.2, t["sample_end"]), (t["sample"], t["sample_end_x"])]),
        clear=pulses(high, [(t["clear"], t["clear_end"]), (PARKED, PARKED + 3)]),
        share=pulses(high, [(t["share"], t["share_end"])]),
        decide=t["decide"], rise=t["decide"] + 0.05,
        bottoms=bottom_sources(vref), common=COMMON)

    # name: (bits before the decision, common mode, stored error, centre, bracket)
    searches = {
        "d1_plus": ("", COMMON, STORED, "0", WIDE),
        "d1_minus": ("", COMMON, -STORED, "0", WIDE),
        "d8_plus": (BEFORE_EIGHT, COMMON, STORED, f"{SHIFT_EIGHT} + trip_d1_plus", NEAR_EIGHT),
        "d8_minus": (BEFORE_EIGHT, COMMON, -STORED, f"{SHIFT_EIGHT} + trip_d1_minus", NEAR_EIGHT),
        "cm_low": ("", COMMON - COMMON_SHIFT, 0.0, "(trip_d1_plus + trip_d1_minus) / 2", NEAR_OFFSET),
        "cm_high": ("", COMMON + COMMON_SHIFT, 0.0, "(trip_d1_plus + trip_d1_minus) / 2", NEAR_OFFSET),
    }
    body += "".join(search(name, *settings, vdd, vref, t) for name, settings in searches.items())
    body += clear_check(vdd, vref, t) + ".endc\n"

    deck = bench.write_deck(env["SIGNOFF_DIR"], "residue.sp", "residue bisection", body)
    log = bench.run_ngspice(deck, "residue.log")
    found = bench.echoed(log, "trip_")
    centres = bench.echoed(log, "centre_")
    trips = {}
    for key, settings in searches.items():
        if key not in centres:
            raise measure.MeasureError(f"no centre was echoed for {key}")
        half, steps = settings[4]
        trips[key] = centres[key] + bench.bisected(
            None if key not in found else found[key] - centres[key], half, steps)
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
