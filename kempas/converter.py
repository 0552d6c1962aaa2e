"""Whole-converter testbench: the macro, its sequencer and the bench sources."""

import os
import sys
from pathlib import Path

import numpy as np

from . import bench, measure

PERIOD = 6.25e-9
CONVERSION = 16 * PERIOD
FIRST_RISE = 0.5 * PERIOD
LSB = 2.0 / 256
CODE_BITS = ["v(code%d)" % bit for bit in range(7, -1, -1)]
EDGE = 1e-9

SAVED = ["v(code_valid)"] + CODE_BITS + [
    "v(sample)", "v(cmpclk)", "v(clear)", "v(hdr_en)", "v(disch)", "v(ready)",
    "v(xadc.topp)", "v(xadc.topn)", "v(xadc.xcore.resp)", "v(xadc.xcore.resn)", "v(xadc.vdda)",
    "i(vdd)", "i(vref)", "i(vinp)", "i(vinn)"]

DECK = """
* supply, reference through 10 ohm, 160 MHz clock with 50 ps edges
Vdd vdd 0 {{vdd}}
Vref vref_src 0 {{vref}}
Rref vref_src vref 10
Vclk clk 0 pulse(0 {{vdd}} {first_rise} 50p 50p 3.075n 6.25n)
Vrst rst_n 0 pwl(0 0 20n 0 20.05n {{vdd}})
Vpd pd 0 pwl({pd})

* inputs from 50 ohm sources
Vinp inp_src 0 {inp}
Vinn inn_src 0 {inn}
Rinp inp_src inp 50
Rinn inn_src inn 50

XADC vdd vref 0 inp inn sample cmpclk clear share hdr_en disch cmref
+ dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 outp outn kempas_adc
Xseq clk rst_n pd outp outn sample cmpclk clear share hdr_en disch cmref
+ dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ code7 code6 code5 code4 code3 code2 code1 code0 code_valid ready kempas_seq

.include circuits/kempas_adc.sp
.include circuits/kempas_seq.sp
{initial}
* reltol=5e-4 gave the same codes as 1e-4 and top-plate residues within
* 0.0002 LSB in a whole DC-step record at typ, with 30 % fewer time points.
* Steps of up to 500 ps. With 1 ns two decks at slow_cold stopped with
* "timestep too small", a sine record 89 ns after its release and the wake
* deck in a decision 1.1 us after its last release.
.option method=gear reltol={reltol}
.save {saved}
.control
tran 200p {stop} 0 500p
set wr_singlescale
set wr_vecnames
wrdata {table} {saved}
.endc
"""


def pwl(points):
    return " ".join("%.6gn %.6g" % (time * 1e9, value) for time, value in points)


def input_points(changes, start):
    """PWL of one input: (time, level) changes, each with a 1 ns edge."""
    points = [(0.0, start)]
    level = start
    for time, new in changes:
        points += [(time, level), (time + EDGE, new)]
        level = new
    return points


# Every node of the macro discharged at the start, as after a long power-down,
# since the sequencer leaves both HDR_EN and DISCH low until its first event
# and the operating point would otherwise have floating nodes.
DISCHARGED = (".ic v(xadc.vdda)=0 v(xadc.topp)=0 v(xadc.topn)=0"
              " v(xadc.xcore.resp)=0 v(xadc.xcore.resn)=0 v(xadc.middle)=0"
              " v(xadc.xcore.gp)=0 v(xadc.xcore.gn)=0"
              " v(xadc.xcore.ref)=0")


def sine_sources(amplitude, frequency, delay, phase):
    """SIN sources of both inputs about 0.5 V for a differential peak amplitude,
    the differential at delay + t being amplitude sin(2 pi frequency t + phase)."""
    degrees = np.degrees(phase)
    return ("sin(0.5 %.9g %.9g %.9g 0 %.9g)" % (amplitude / 2, frequency, delay, degrees),
            "sin(0.5 %.9g %.9g %.9g 0 %.9g)" % (-amplitude / 2, frequency, delay, degrees))


def run(name, stop, input_changes, vin_start, pd_points, initial=DISCHARGED, extra=(), sources=None,
        timeout=3600, reltol=5e-4):
    """Builds and runs the deck; input_changes are (time, differential volts),
    unless sources gives both inputs' source text (sine_sources).

    extra names more vectors to save beside SAVED.
    """
    saved = SAVED + [vector for vector in extra if vector not in SAVED]
    env = bench.environment()
    folder = Path(env["SIGNOFF_DIR"])
    if sources is None:
        inp = "pwl(%s)" % pwl(input_points([(t, 0.5 + v / 2) for t, v in input_changes], 0.5 + vin_start / 2))
        inn = "pwl(%s)" % pwl(input_points([(t, 0.5 - v / 2) for t, v in input_changes], 0.5 - vin_start / 2))
    else:
        inp, inn = sources
    body = DECK.format(first_rise="%gn" % (FIRST_RISE * 1e9), pd=pwl(pd_points),
                       inp=inp, inn=inn, saved=" ".join(saved), initial=initial,
                       stop="%gn" % (stop * 1e9), table=name + ".txt", reltol=reltol)
    deck = bench.write_deck(folder, name + ".sp", "KEMPAS whole converter, " + name, body)
    bench.run_ngspice(deck, name + ".log", timeout)
    return measure.read_table(folder / (name + ".txt"), saved)


def conversions(table, vdd):
    """Code of each conversion, with the time its sampling ended and its top-plate residue."""
    time = table["time"]
    level = vdd / 2
    sampled = measure.crossings(time, table["v(sample)"], level, rising=False)
    code_times, codes = measure.sample_codes(table, "v(code_valid)", CODE_BITS, level, 1e-9)
    residue = np.interp(code_times, time, table["v(xadc.topp)"] - table["v(xadc.topn)"]) / LSB
    owner = np.searchsorted(sampled, code_times) - 1
    if np.any(owner < 0) or len(set(owner)) != len(owner):
        raise measure.MeasureError("codes do not pair one to one with sampling edges")
    return sampled[owner], code_times, codes, residue


def decision_times(table, vdd, sampled, code_times):
    """CMPCLK rising edges of each conversion, one row of eight per code."""
    edges = measure.crossings(table["time"], measure._column(table, "v(cmpclk)"), vdd / 2, rising=True)
    decisions = []
    for start, stop in zip(sampled, code_times):
        inside = edges[(edges > start) & (edges < stop)]
        if inside.size != 8:
            raise measure.MeasureError(f"the conversion sampled at {start:.4g} s holds {inside.size} decisions, not 8")
        decisions.append(inside)
    return np.array(decisions)


def loop_record(table, vdd):
    """Every conversion's eight decisions from a record with the residue nodes saved.

    Returns the codes, the sampling edges, the top-plate residue E when each
    code is valid, and at each CMPCLK rising edge the top-plate and residue-node
    differences and the bit decided, all in volts.
    """
    sampled, code_times, codes, plates = conversions(table, vdd)
    time = table["time"]
    top = measure._column(table, "v(xadc.topp)") - measure._column(table, "v(xadc.topn)")
    held = measure._column(table, "v(xadc.xcore.resp)") - measure._column(table, "v(xadc.xcore.resn)")
    decisions = decision_times(table, vdd, sampled, code_times)
    return {
        "codes": codes,
        "sampled": sampled,
        "stored": plates * LSB,
        "top": np.interp(decisions, time, top),
        "held": np.interp(decisions, time, held),
        "decided": (codes[:, None] >> np.arange(7, -1, -1)) & 1,
    }


def loop_coefficient(table, vdd):
    """The loop's own k, w and a = w k from a converter record.

    k is the slope of R(N), the residue nodes' difference at the last decision,
    on E(N-1), over back-to-back conversions whose first one shared its residue
    (no clipped code). w comes from the sign of every decision. Returns k, w,
    a and the range of w that fits as well.
    """
    record = loop_record(table, vdd)
    codes = record["codes"]
    follows = np.abs(np.diff(record["sampled"]) - CONVERSION) < 1e-9
    shared = (codes[:-1] > 0) & (codes[:-1] < 255)
    pairs = follows & shared
    k = measure.share_ratio(record["stored"][:-1][pairs], record["held"][1:, -1][pairs])
    w, low, high, _ = measure.decision_weight(record["top"].ravel(), record["held"].ravel(),
                                              record["decided"].ravel())
    return k, w, w * k, (low, high)


def print_loop_coefficient(name, table, vdd):
    """Prints the record's own k, w with the range its decisions allow, and a.

    They gate nothing, so a record whose decisions leave w open, such as one
    whose codes lock without an idle pattern, only says why on stderr.
    """
    try:
        loop_k, loop_w, loop_a, (low, high) = loop_coefficient(table, vdd)
    except measure.MeasureError as reason:
        print(f"{name}: loop_k, loop_w and loop_a not printed: {reason}", file=sys.stderr)
        return
    print(f"loop_k = {loop_k:.4f}")
    print(f"loop_w = {loop_w:.3f}")
    print(f"loop_w_low = {low:.3f}")
    print(f"loop_w_high = {high:.3f}")
    print(f"loop_a = {loop_a:.4f}")


# supply, reference and inputs of the weights and power-down decks
MACRO_SUPPLIES = """\
Vdd vdd 0 {{vdd}}
Vref vref_src 0 {{vref}}
Rref vref_src vref 10
Vinp inp_src 0 {inp}
Vinn inn_src 0 {inn}
Rinp inp_src inp 50
Rinn inn_src inn 50
"""


# the macro run shared by the weights and front-end decks
MACRO_RUN = """\
.include circuits/kempas_adc.sp
.ic v(xadc.topp)=0.5 v(xadc.topn)=0.5 v(xadc.xcore.resp)=0.5 v(xadc.xcore.resn)=0.5
+ v(xadc.middle)=0.5 v(xadc.xcore.gp)=0.5 v(xadc.xcore.gn)=0.5
* The extracted core found no operating point at slow_cold without the first
* hint, and at fast_hot the default solver stopped at 0.9 ns, where KLU goes
* on. The common-mode divider floats between its two off switches. Its ends
* are held for the operating point: with hints alone, KLU found its bottom end
* singular at slow_cold in one mismatch sample, and held there, another
* sample's residues moved by at most 4 uV.
.nodeset v(xadc.xcore.ref)=0.5
.ic v(xadc.xcmref.top)=0.75 v(xadc.xcmref.bottom)=0.25
* The bootstrapped switches on the pair's gates float at DC, and rshunt gives
* them an operating point with the switch off. SAMPLE starts them.
.option method=gear reltol=1e-4 klu rshunt=1e12
.control
tran 100p {stop}{limit}
let differential = v(xadc.topp) - v(xadc.topn)
{measures}
.endc
"""


WEIGHTS_DECK = """
* the macro with every control from the bench: sample an input, then switch
* one weight at a time, MSB first, as a conversion of that input would
* SAMPLE starts low, because a bootstrapped switch that is on has no defined
* operating point
""" + MACRO_SUPPLIES + """\
Vhdr hdr_en 0 {{vdd}}
Vlow low 0 0
Vsample sample 0 pwl(0 0 0.5n 0 0.6n {{vdd}} 30n {{vdd}} 30.1n 0)
{drives}
XADC vdd vref 0 inp inn sample low low low hdr_en low low
+ dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 outp outn kempas_adc
""" + MACRO_RUN


# Differential input sampled before the weights are switched, positive where
# the MSB is decided on the P side. Its top-plate differential gives the
# sampling gain, which is below 1 because the comparator's gates join the top
# plates only after sampling.
SAMPLED_INPUT = 0.25


POWER_DOWN_DECK = """
* the macro held in power-down: header off, VDDA clamped, every control low
""" + MACRO_SUPPLIES + """\
Vdisch disch 0 {{vdd}}
Vlow low 0 0
XADC vdd vref 0 inp inn low low low low low disch low
+ low low low low low low low low low low low low low low low low outp outn kempas_adc
.include circuits/kempas_adc.sp
.option rshunt=1e12
.control
op
echo "down_vdd = $&i(vdd)"
echo "down_vref = $&i(vref)"
echo "down_inp = $&i(vinp)"
echo "down_inn = $&i(vinn)"
.endc
"""


def power_down_currents(folder, vin):
    """Branch currents of the supply, the reference and both inputs, in amps,
    at the operating point that a long power-down settles to, where every
    floating node has come to rest on its leakage."""
    body = POWER_DOWN_DECK.format(inp=0.5 + vin / 2, inn=0.5 - vin / 2)
    deck = bench.write_deck(folder, "power_down.sp", "KEMPAS power-down operating point", body)
    values = bench.echoed(bench.run_ngspice(deck, "power_down.log"), "down_")
    missing = {"vdd", "vref", "inp", "inn"} - set(values)
    if missing:
        raise measure.MeasureError("the power-down deck echoed no %s" % ", ".join(sorted(missing)))
    return values


def dac_weights(folder, first):
    """Differential steps, MSB first, in volts on the top plates, and the
    top-plate differential that the sampled input left: the MSB decided on side
    `first`, the rest on the other. A decision of 1 (DP) lowers TOPP - TOPN,
    one of 0 (DN) raises it."""
    other = "n" if first == "p" else "p"
    sign = 1 if first == "p" else -1
    drives, measures = [], []
    for index, bit in enumerate(range(7, -1, -1)):
        side, held = (first, other) if bit == 7 else (other, first)
        switch = 35e-9 + 10e-9 * index
        drives.append("Vd%s%d d%s%d 0 pwl(0 0 %gn 0 %gn {vdd})" % (side, bit, side, bit, switch * 1e9, switch * 1e9 + 0.1))
        drives.append("Vd%s%d d%s%d 0 0" % (held, bit, held, bit))
        for name, at in (("before", switch - 0.5e-9), ("after", switch + 9e-9)):
            label = "%s_%d" % (name, bit)
            measures.append("meas tran %s find differential at=%gn" % (label, at * 1e9))
            measures.append('echo "weight_%s = $&%s"' % (label, label))
    body = WEIGHTS_DECK.format(drives="\n".join(drives), measures="\n".join(measures), limit="",
                               inp=0.5 + sign * SAMPLED_INPUT / 2, inn=0.5 - sign * SAMPLED_INPUT / 2,
                               stop="%gn" % (35 + 10 * 8))
    deck = bench.write_deck(folder, "weights_%s.sp" % first, "KEMPAS DAC weights", body)
    values = bench.echoed(bench.run_ngspice(deck, "weights_%s.log" % first), "weight_")
    steps = []
    for index, bit in enumerate(range(7, -1, -1)):
        side = first if bit == 7 else other
        try:
            step = values["after_%d" % bit] - values["before_%d" % bit]
        except KeyError as missing:
            raise measure.MeasureError("no DAC weight measured for bit %s" % missing)
        steps.append(-step if side == "p" else step)
    return np.array(steps), values["before_7"]


def input_referred(from_p, from_n, sampled_p, sampled_n):
    """P-side and N-side weights, MSB first, referred to the input, and the
    sampling gain, from the two runs of dac_weights."""
    from_p = measure._vector("weights with the MSB on P", from_p)
    from_n = measure._vector("weights with the MSB on N", from_n)
    if from_p.size != 8 or from_n.size != 8:
        raise measure.MeasureError("each run must give eight weights")
    gain = (measure._scalar("sampled on P", sampled_p) - measure._scalar("sampled on N", sampled_n)) / (2 * SAMPLED_INPUT)
    if not 0.5 < gain < 1.1:
        raise measure.MeasureError(f"a sampling gain of {gain:.4f} is no working front end")
    positive = np.concatenate([from_p[:1], from_n[1:]]) / gain
    negative = np.concatenate([from_n[:1], from_p[1:]]) / gain
    return positive, negative, gain


def side_weights(folder):
    """P-side and N-side weights referred to the input, MSB first, and the
    sampling gain, from two runs."""
    from_p, sampled_p = dac_weights(folder, "p")
    from_n, sampled_n = dac_weights(folder, "n")
    return input_referred(from_p, from_n, sampled_p, sampled_n)


def code_centre(code, positive, negative):
    """Input at which the noiseless conversion ends with zero residue, in the
    units of the weights: a decided 1
    switches that weight down on the P side, a 0 on the N side."""
    bits = np.array([(code >> bit) & 1 for bit in range(7, -1, -1)])
    return float(np.sum(bits * positive - (1 - bits) * negative))


def lock_shift(a, offset):
    """Where a noiseless loop with comparator offset v locks a DC input: its fixed
    point E satisfies |(1 + a) E + v| <= LSB / 2 with E = D - Vin, so the window
    is centred on c + v / (1 + a) and not on the weights' centre c."""
    a = measure._scalar("a", a)
    if not 0 < a < 1.5:
        raise measure.MeasureError(f"a of {a} is no loop that locks")
    return measure._scalar("offset", offset) / (1 + a)


def lock_half_window(a):
    """Half-width, in LSB, of the input range that locks onto one code."""
    return lock_shift(a, 0.5)
