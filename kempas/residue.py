"""Trip-point searches on the comparator core with both DACs, their drivers and the sampling switches."""

from . import bench, measure

LSB = 2.0 / 256
STORED = 4 * LSB

# Bisection brackets (half-width in V, steps), each ending within about 60 uV,
# which puts a within 0.002 and the offset within 0.06 mV.
# The first search starts where an a of 0.87 puts it and covers any offset
# within 16 mV with a from 0.45 to 1.3, and the others are centred on what it
# found. Decision 8 is searched wider once, because the DAC's gain moves it
# about 8 mV from the ideal shift, and its other sign then lies where decision
# 1's did.
QUICK_A = 0.87
WIDE = (0.03, 9)
NEAR_MINUS = (0.016, 8)
WIDE_EIGHT = (0.03, 9)
NEAR_EIGHT = (0.008, 7)
NEAR_OFFSET = (0.004, 6)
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

# 5e-4 moved a by at most 0.002 against 1e-4 at typ and took a third less time
RELTOL = 5e-4

# Every transient takes steps of at most 50 ps. With 100 ps, SHARE of a
# negative stored error stopped with "timestep too small" in every run of
# one mismatch sample at slow_cold, which 50 ps ran. In another sample the
# trips moved by at most 0.12 mV, and the deck took a third more CPU time.
MAX_STEP = "50p"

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
    # half a cycle after SAMPLE falls, as in a conversion, since the main
    # pair's gates join the top plates only then
    t["decide"] = t["sample_end_x"] + 3.125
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

* DAC, its bottom plates through the converter's drivers on VREF, which
* comes through 10 ohm as in the converter; their controls from the bench
{bottoms}
XDP topp hp7 hp6 hp5 hp4 hp3 hp2 hp1 lp7 lp6 lp5 lp4 lp3 lp2 lp1 bp0 0 kempas_cdac
XDN topn hn7 hn6 hn5 hn4 hn3 hn2 hn1 ln7 ln6 ln5 ln4 ln3 ln2 ln1 bn0 0 kempas_cdac

XC vdda 0 ck sa sh cl topp topn outp outn clear_middle kempas_core
* The top plates start at E, because the sampling switches need about 12 ns to
* settle a step at slow_cold.
.param residue_cm = {common} top_p = {common} top_n = {common}
.ic v(xc.resp)={{residue_cm}} v(xc.resn)={{residue_cm}} v(clear_middle)={{residue_cm}} v(topp)={{top_p}} v(topn)={{top_n}}
+ v(xc.gp)={{top_p}} v(xc.gn)={{top_n}}
.nodeset v(xc.ref)=0.5
* The bootstrapped switches on the pair's gates float at DC, and rshunt gives
* them an operating point with the switch off. SAMPLE starts them.
.option method=gear reltol={reltol} rshunt=1e12
.control
"""


# The bottom plates are driven as in the converter. With ideal sources on them
# the top plates were stiffer against the comparator's kickback than the
# drivers leave them, and the bench read a 0.10 to 0.12 under what it gives
# with the drivers (0.918 against 1.039 at fast_hot, 0.812 against 0.909 at
# slow_cold, extracted core, no mismatch).
def bottom_sources(vref):
    lines = [f"Vref vref_src 0 {vref}", "Rref vref_src vref 10"]
    for side in "pn":
        lines += [f"Vd{side}{bit} d{side}{bit} 0 pwl(0 0 1n 0 2n 0)" for bit in range(7, -1, -1)]
    # at the top level the P side takes D = DP and U = DN, the N side the reverse
    lines.append("XDRVP vref 0 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn7 dn6 dn5 dn4 dn3 dn2 dn1\n"
                 "+ hp7 hp6 hp5 hp4 hp3 hp2 hp1 lp7 lp6 lp5 lp4 lp3 lp2 lp1 bp0 kempas_drivers")
    lines.append("XDRVN vref 0 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 dp7 dp6 dp5 dp4 dp3 dp2 dp1\n"
                 "+ hn7 hn6 hn5 hn4 hn3 hn2 hn1 ln7 ln6 ln5 ln4 ln3 ln2 ln1 bn0 kempas_drivers")
    return "\n".join(lines)


def bottom_state(bits, t, high=None):
    """Bottom plates at rest, then switched after x is sampled for each decided
    bit: a 1 raises DP to high, which takes the P side's upper half down and
    the N side's lower half up, a 0 raises DN."""
    if bits and high is None:
        raise measure.MeasureError("decided bits need the controls' high level")
    at, after = t["switch"], t["switch"] + EDGE
    lines = []
    for index in range(7):
        bit = 7 - index
        decided = bits[index] if index < len(bits) else None
        for side, raised in (("p", decided == "1"), ("n", decided == "0")):
            end = high if raised else 0
            lines.append(f"alter @vd{side}{bit}[pwl] = [ 0 0 {at:.4g}n 0 {after:.4g}n {end} ]")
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
let residue_start = {common} - $plates_drop
alterparam residue_cm = $&residue_start
alterparam top_p = {common + stored / 2}
alterparam top_n = {common - stored / 2}
reset
{bottom_state(bits, t, vdd)}
let centre_{name} = {centre}
let start = centre_{name} - {half}
set lo = "$&start"
let start = centre_{name} + {half}
set hi = "$&start"
repeat {steps}
  let mid = ($lo + $hi) / 2
  set midv = "$&mid"
  {inputs(common, stored, "mid", t)}
  tran 20p {t['read'] + 0.2:.4g}n 0 {MAX_STEP}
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


# In a running loop every SHARE leaves the residue capacitors at the top
# plates' common mode in the decisions (within 0.4 to 1.4 mV from the third
# decision on, in sine records at every corner), which lies under COMMON
# because the main pair's gates join the top plates from VSS. The bench finds
# the residue nodes' start that puts their common mode on the top plates' at
# the decision, with no stored error and x at zero, from two runs: SHARE
# averages the residue nodes with the top plates, so the common mode at the
# decision follows the start by only about a half, and the charge of the
# clear and share switches moves it too. A start at the top plates' common
# mode left the residue nodes 6 mV high at slow_cold, where the pairs are
# near weak inversion and a fell by 0.09 for it.
CM_PROBE = 0.02


def plates_drop(vref, t):
    """Control text that sets $plates_drop to how far under COMMON the residue
    nodes must start, so that their common mode meets the top plates' at the
    decision."""
    def gap(start, name):
        return f"""
alterparam residue_cm = {start}
alterparam top_p = {COMMON}
alterparam top_n = {COMMON}
reset
{bottom_state("", t)}
{inputs(COMMON, 0, 0, t)}
tran 20p {t['decide']:.4g}n 0 {MAX_STEP}
meas tran plates_p find v(topp) at={t['decide'] - 0.1:.4g}n
meas tran plates_n find v(topn) at={t['decide'] - 0.1:.4g}n
meas tran held_p find v(xc.resp) at={t['decide'] - 0.1:.4g}n
meas tran held_n find v(xc.resn) at={t['decide'] - 0.1:.4g}n
let {name} = (held_p + held_n) / 2 - (plates_p + plates_n) / 2
echo "{name} = $&{name}"
set {name} = "$&{name}"
destroy all
"""
    return gap(COMMON, "cm_gap_high") + gap(COMMON - CM_PROBE, "cm_gap_low") + f"""
let cm_follows = ($cm_gap_high - $cm_gap_low) / {CM_PROBE}
echo "cm_follows = $&cm_follows"
let plates_drop = $cm_gap_high / cm_follows
echo "plates_drop = $&plates_drop"
set plates_drop = "$&plates_drop"
destroy all
"""


def body(vdd, vref, phase=HALF_PHASE, reltol=RELTOL):
    """Deck body up to .control, with its timeline."""
    t = timeline(phase)
    high = "{vdd}"
    text = BODY.format(
        sample=pulses(high, [(0.2, t["sample_end"]), (t["sample"], t["sample_end_x"])]),
        clear=pulses(high, [(t["clear"], t["clear_end"]), (PARKED, PARKED + 3)]),
        share=pulses(high, [(t["share"], t["share_end"])]),
        decide=t["decide"], rise=t["decide"] + 0.05,
        bottoms=bottom_sources(vref), common=COMMON, reltol=reltol)
    return text, t


def run(folder, name, searches, vdd, vref, phase=HALF_PHASE, extra="", reltol=RELTOL):
    """Runs the searches (name: bits, common mode, stored error, centre, bracket)
    in one ngspice process; returns the trip points and the log."""
    text, t = body(vdd, vref, phase, reltol)
    text += plates_drop(vref, t)
    text += "".join(search(key, *settings, vdd, vref, t) for key, settings in searches.items())
    text += extra(t) if extra else ""
    text += ".endc\n"
    deck = bench.write_deck(folder, name + ".sp", "residue bisection", text)
    log = bench.run_ngspice(deck, name + ".log")
    found = bench.echoed(log, "trip_")
    centres = bench.echoed(log, "centre_")
    trips = {}
    for key, settings in searches.items():
        if key not in centres:
            raise measure.MeasureError(f"no centre was echoed for {key}")
        half, steps = settings[4]
        trips[key] = centres[key] + bench.bisected(
            None if key not in found else found[key] - centres[key], half, steps)
    return trips, log


# a and the offset from decision 1 alone, coarser than the residue bench
# The second search starts where an a of 0.87 puts it and covers a from about
# 0.6 to 1.1, so 17 transients do what 24 did, to 0.25 mV. A looser reltol
# moved the trips by about 0.5 mV in a residue run at slow_cold, which is
# enough to place a DC input or set the model, and costs a third less.
FIRST_DECISION = {
    "d1_plus": ("", COMMON, STORED, "0", (0.1, 10)),
    "d1_minus": ("", COMMON, -STORED, f"trip_d1_plus + {2 * QUICK_A * STORED}", (0.016, 7)),
}


def a_and_offset(folder, vdd, vref):
    """a and the offset in volts at decision 1, from a stored error of either sign."""
    trips, _ = run(folder, "offset", FIRST_DECISION, vdd, vref, reltol=5e-4)
    a = measure.residue_a(trips["d1_plus"], trips["d1_minus"], STORED, -STORED)
    return a, (trips["d1_plus"] + trips["d1_minus"]) / 2
