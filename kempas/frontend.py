"""Static transfer of the front end: sampling switches, DAC top plates and comparator input."""

from pathlib import Path

import numpy as np

from . import bench, converter, measure, model

PERIOD = converter.PERIOD
CONVERSION = converter.CONVERSION
START = 20e-9
EDGE = 0.1e-9

# DC inputs of the transfer, differential volts, both ends of the -1 dBFS sine and beyond
INPUTS = np.linspace(-0.95, 0.95, 9)
ORDER = 5

# Each conversion samples its input from 0f to 5f, as the sequencer does, and
# then switches every bit of the noiseless conversion of that input on this
# corner's weights at once, so that the top plates end near the common mode.
# One CMPCLK pulse follows, so that the comparator is in the state that it has
# after an eighth decision when the residue is read. In a run at fast_hot this
# gave the same residues within 0.01 mV as eight pulses with the bits switched
# one by one. CLEAR and SHARE never run, so the residue capacitors stay cleared.
CYCLES = 10
PULSE = 8
# Steps of up to 300 ps, where the weights deck takes 100 ps: at slow_cold in
# mismatch sample 8 the nine residues moved by at most 10 uV (0.0013 LSB)
# and the run took 27 % less time.
STEP_LIMIT = 300e-12
DECK = """
Vdd vdd 0 {{vdd}}
Vref vref_src 0 {{vref}}
Rref vref_src vref 10
Vinp inp_src 0 pwl({inp})
Vinn inn_src 0 pwl({inn})
Rinp inp_src inp 50
Rinn inn_src inn 50
Vhdr hdr_en 0 {{vdd}}
Vlow low 0 0
Vsample sample 0 pwl({sample})
Vcmpclk cmpclk 0 pwl({cmpclk})
{drives}
XADC vdd vref 0 inp inn sample cmpclk low low hdr_en low low
+ dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 outp outn kempas_adc
""" + converter.MACRO_RUN


def _pwl(points):
    """PWL text of logic levels (0 or 1) at their times, with 100 ps edges."""
    text = ["0 0"]
    level = 0
    for time, new in points:
        if new != level:
            text.append("%.4fn %s" % (time * 1e9, "0" if level == 0 else "{vdd}"))
            text.append("%.4fn %s" % ((time + EDGE) * 1e9, "0" if new == 0 else "{vdd}"))
            level = new
    return " ".join(text)


def _analog_pwl(points):
    return " ".join("%.4fn %.6g" % (time * 1e9, value) for time, value in points)


def schedule(inputs, codes):
    """Bench sources of one conversion for each input, and the time each residue is read."""
    length = CYCLES * PERIOD
    starts = START + length * np.arange(len(inputs))
    sample, cmpclk = [], []
    bits = {f"d{side}{bit}": [] for side in "pn" for bit in range(8)}
    # both inputs start at the common mode, which the operating point needs
    level_p = [(0.0, 0.5), (START / 4, 0.5), (START / 4 + 1e-9, 0.5 + inputs[0] / 2)]
    level_n = [(0.0, 0.5), (START / 4, 0.5), (START / 4 + 1e-9, 0.5 - inputs[0] / 2)]
    reads = []
    for index, (start, code) in enumerate(zip(starts, codes)):
        if index:
            # the input moves two cycles before the conversion, with a 1 ns edge
            moved = start - 2 * PERIOD
            level_p += [(moved, 0.5 + inputs[index - 1] / 2), (moved + 1e-9, 0.5 + inputs[index] / 2)]
            level_n += [(moved, 0.5 - inputs[index - 1] / 2), (moved + 1e-9, 0.5 - inputs[index] / 2)]
        sample += [(start + 0.5 * PERIOD, 1), (start + 5.5 * PERIOD, 0)]
        cmpclk += [(start + PULSE * PERIOD, 1), (start + (PULSE + 0.5) * PERIOD, 0)]
        for bit in range(8):
            side = "p" if (code >> bit) & 1 else "n"
            bits[f"d{side}{bit}"] += [(start + 6.5 * PERIOD, 1), (start + length, 0)]
        reads.append(start + (PULSE + 1) * PERIOD - 0.2e-9)
    stop = starts[-1] + length
    return sample, cmpclk, bits, level_p, level_n, reads, stop


def transfer(folder, positive, negative, gain, inputs=INPUTS, name="frontend"):
    """Sampled input that each DC input leaves on the top plates, referred to
    the input: the code's centre on this corner's weights plus the top-plate
    residue over the sampling gain, in volts."""
    inputs = model.voltages("inputs", inputs)
    codes, _ = model.convert(inputs, positive, negative, 0.0, 0.0)
    sample, cmpclk, bits, level_p, level_n, reads, stop = schedule(inputs, codes)
    drives = "\n".join("V%s %s 0 pwl(%s)" % (node, node, _pwl(points))
                       for node, points in sorted(bits.items()))
    measures = []
    for index, time in enumerate(reads):
        measures.append("meas tran read_%d find differential at=%.4fn" % (index, time * 1e9))
        measures.append('echo "frontend_residue_%d = $&read_%d"' % (index, index))
    body = DECK.format(inp=_analog_pwl(level_p), inn=_analog_pwl(level_n),
                       sample=_pwl(sample), cmpclk=_pwl(cmpclk),
                       drives=drives, measures="\n".join(measures), stop="%.4fn" % (stop * 1e9),
                       limit=" 0 %gp" % (STEP_LIMIT * 1e12))
    deck = bench.write_deck(folder, name + ".sp", "KEMPAS front-end static transfer", body)
    values = bench.echoed(bench.run_ngspice(deck, name + ".log"), "frontend_residue_")
    try:
        residues = np.array([values[str(index)] for index in range(len(inputs))])
    except KeyError as missing:
        raise measure.MeasureError(f"no top-plate residue read for input {missing}") from None
    worst = np.max(np.abs(residues)) / gain / model.LSB
    if worst > 1.5:
        raise measure.MeasureError(f"a residue of {worst:.2f} LSB is no end of a conversion on this corner's weights")
    return inputs, sampled_inputs(codes, residues, positive, negative, gain)


def sampled_inputs(codes, residues, positive, negative, gain):
    """Each code's centre plus its top-plate residue (volts) over the sampling gain."""
    residues = measure._vector("residues", residues)
    if len(codes) != residues.size:
        raise measure.MeasureError(f"{len(codes)} codes but {residues.size} residues")
    centres = np.array([converter.code_centre(int(code), positive, negative) for code in codes])
    return centres + residues / gain


def fit(inputs, sampled):
    """The front end's transfer as polynomial coefficients, lowest order first,
    less its constant term, which the comparator offset already holds."""
    inputs = measure._vector("inputs", inputs)
    sampled = measure._vector("sampled inputs", sampled)
    measure._same_length({"inputs": inputs, "sampled inputs": sampled})
    if inputs.size < ORDER + 2:
        raise measure.MeasureError(f"{inputs.size} points cannot fit order {ORDER} with a point to spare")
    coefficients = np.polynomial.polynomial.polyfit(inputs, sampled, ORDER)
    coefficients[0] = 0.0
    return coefficients
