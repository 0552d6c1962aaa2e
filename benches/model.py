#!/usr/bin/env python3
"""Model of errors and noise, with its parameters simulated at this corner and sample."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kempas import bench, converter, frontend, measure, model, residue

# The model's noise is drawn from this seed and the sample's own, never from the clock
NOISE_SEED = 7321

COMMON = 0.5
TONES = (0.1, 0.5, 0.9)
LEVEL_DBFS = -1.0
WORD_EDGE = 0.9

# over-range burst, then a DC input where the loop locks onto code 166
BURST = 64
BURST_DBFS = 3.0
AFTER_BURST = 64
SETTLE = 8
DC_CODE = 166

# Comparator noise
#
# The core alone in its integration phase: CMPCLK high, the integrating nodes
# a and b held at mid supply through noiseless 10 ohm resistors, and the
# residue nodes held at the common mode by their own sources. Through SHARE
# they would follow the input, and the pairs' gain would then include the
# residue pair's. .noise refers the noise of both pairs to the input through
# the main pair's gain, from a source on the main pair's gates (GP, GN),
# since the bootstrapped switches that join them to the top plates have no
# operating point of their own; the switches' own noise is left out. The
# resistors are then lifted and a step of CMPCLK
# times how long a and b take to reach the same level from reset. A 64-unit
# group of the DAC gives the unit capacitance for kT/C. .noise needs the
# sparse solver, because KLU breaks it.
NOISE_DECK = """
Vdd vdda 0 {vdd}
Vck ck 0 pwl(0 {vdd} 1n {vdd})
Vsa sa 0 0
Vsh sh 0 0
Vcl cl 0 0
Vcm cm 0 {common}
XC vdda 0 ck sa sh cl cm cm outp outn clear_middle kempas_core
Vd xc.gp cm dc 0 ac 1
Vgn xc.gn cm 0
Vrp xc.resp 0 {common}
Vrn xc.resn 0 {common}
Vmid mid 0 {mid}
Ra xc.a mid 10 noisy=0
Rb xc.b mid 10 noisy=0
Vu unit 0 dc 0 ac 1
XU unit 0 kempas_cdac_u64
.option sparse method=gear reltol=1e-4
.control
op
let held = (v(xc.a) + v(xc.b)) / 2
echo "noise_held_v = $&held"
noise v(xc.a, xc.b) vd dec 20 1k 100g
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata {spectrum} inoise_spectrum
ac lin 1 1meg 1meg
let unit = -imag(i(vu)) / (2 * pi * 1e6) / 64
echo "noise_unit_f = $&unit"
alter ra = 1e12
alter rb = 1e12
alter @vck[pwl] = [ 0 0 1n 0 1.05n {vdd} ]
tran 5p 4n
let common = (v(xc.a) + v(xc.b)) / 2
meas tran clock when v(ck) = {mid} rise=1
meas tran middle when common = {mid} rise=1
let integration = middle - clock
echo "noise_integration_s = $&integration"
.endc
"""


def comparator_noise(folder, vdd):
    name = "noise"
    spectrum = Path(folder) / (name + ".txt")
    body = NOISE_DECK.format(vdd=vdd, mid=vdd / 2, common=COMMON, spectrum=spectrum.name)
    deck = bench.write_deck(folder, name + ".sp", "KEMPAS comparator noise, integration phase", body)
    values = bench.echoed(bench.run_ngspice(deck, name + ".log"), "noise_")
    missing = {"held_v", "unit_f", "integration_s"} - set(values)
    if missing:
        raise measure.MeasureError("the noise deck echoed no %s" % ", ".join(sorted(missing)))
    if abs(values["held_v"] - vdd / 2) > 0.05:
        raise measure.MeasureError(f"a and b held at {values['held_v']:.3f} V, not mid supply")
    if not 1e-15 < values["unit_f"] < 1e-13:
        raise measure.MeasureError(f"DAC unit of {values['unit_f']} F")
    frequency, density = model.read_noise_spectrum(spectrum)
    rms = model.integrated_noise_rms(frequency, density, values["integration_s"])
    return rms, values["integration_s"], values["unit_f"], float(np.interp(1e7, frequency, density))


def seeds():
    sample = os.environ.get("SIGNOFF_SEED", "").strip()
    if not sample:
        return [NOISE_SEED]
    try:
        return [NOISE_SEED, int(sample)]
    except ValueError:
        raise measure.MeasureError(f"SIGNOFF_SEED {sample!r} is not an integer") from None


def main():
    env = bench.environment()
    folder = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    vref = float(env["SIGNOFF_VREF"])
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise measure.MeasureError("SIGNOFF_TEMP is unset or not a number") from None

    # parameters at this corner and sample
    positive, negative, gain = converter.side_weights(folder)
    positive = model.weights("P-side weights", positive)
    negative = model.weights("N-side weights", negative)
    a, offset = residue.a_and_offset(folder, vdd, vref)
    a = model.number("a", a)
    offset = model.number("offset", offset)
    transfer = (frontend.fit(*frontend.transfer(folder, positive, negative, gain)), np.max(frontend.INPUTS))
    noise, integration, unit, density = comparator_noise(folder, vdd)
    top_plate = 255 * unit * vref / np.mean([np.sum(positive), np.sum(negative)])
    sampling = model.sampling_noise_rms(top_plate, temperature)

    print(f"a = {a:.4f}")
    print(f"offset_mv = {1e3 * offset:.3f}")
    print(f"comparator_noise_estimate_uv = {1e6 * noise:.1f}")
    print(f"comparator_density_estimate_nv = {1e9 * density:.2f}")
    print(f"integration_time_ns = {1e9 * integration:.3f}")
    print(f"sampling_noise_uv = {1e6 * sampling:.1f}")
    print(f"top_plate_pf = {1e12 * top_plate:.3f}")
    print(f"dac_gain = {(np.sum(positive) + np.sum(negative)) / (255 * model.LSB):.5f}")
    print(f"sampling_gain = {gain:.5f}")
    for order, coefficient in enumerate(transfer[0]):
        if order:
            print(f"front_end_c{order} = {coefficient:.6g}")
    for bit, up, down in zip(range(7, -1, -1), positive, negative):
        print(f"weight_p{bit}_lsb = {up / model.LSB:.4f}")
        print(f"weight_n{bit}_lsb = {down / model.LSB:.4f}")
    print("note: the comparator noise is an estimate from .noise at the integration-phase "
          "operating point, since ngspice devices are silent in a transient")

    def run(inputs, index):
        return model.convert(inputs, positive, negative, a, offset, noise, sampling, seed=seeds() + [index],
                             transfer=transfer)

    # -1 dBFS tones
    figures = {}
    for index, fraction in enumerate(TONES):
        tone = model.tone_bin(fraction)
        codes, residues = run(model.sine(tone, LEVEL_DBFS), index)
        kept = codes[-model.RECORD:].astype(float)
        label = f"{model.CODE_RATE * tone / model.RECORD / 1e3:.0f}k"
        figures[fraction] = {
            "sndr_db": model.sndr_db(kept, tone),
            "sfdr_dbc": model.sfdr_dbc(kept, tone),
            "residue_peak_lsb": model.residue_peak_lsb(gain * residues[-model.RECORD:]),
            "word_sndr_db": model.word_sndr_db(codes, tone),
        }
        for name, value in figures[fraction].items():
            print(f"{name}_{label} = {value:.3f}")
        if 3 * fraction < 1:
            print(f"third_harmonic_dbc_{label} = {model.harmonic_dbc(kept, tone, 3):.2f}")

    print(f"sndr_db = {min(f['sndr_db'] for f in figures.values()):.3f}")
    print(f"sfdr_dbc = {min(f['sfdr_dbc'] for f in figures.values()):.3f}")
    print(f"residue_peak_lsb = {max(f['residue_peak_lsb'] for f in figures.values()):.3f}")
    inside = [figures[fraction]["word_sndr_db"] for fraction in TONES if fraction < WORD_EDGE]
    print(f"word_sndr_db = {min(inside):.3f}")
    print(f"word_sndr_edge_db = {figures[WORD_EDGE]['word_sndr_db']:.3f}")

    # full scale
    tone = model.tone_bin(0.5)
    codes, residues = run(model.sine(tone, 0.0), len(TONES))
    print(f"full_scale_sndr_db = {model.sndr_db(codes[-model.RECORD:].astype(float), tone):.3f}")
    print(f"full_scale_residue_peak_lsb = {model.residue_peak_lsb(gain * residues[-model.RECORD:]):.3f}")

    # Over-range burst, then a DC input. The burst ends on its positive peak, so
    # that its last conversion clips. Noise is off, because the limit cycle that
    # a clipped residue would leave is a property of the noiseless loop.
    tone = model.tone_bin(0.5, count=BURST)
    phase = math.pi / 2 - 2 * math.pi * tone * (BURST - 1) / BURST
    burst = model.sine(tone, BURST_DBFS, count=BURST, lead=0, phase=phase)
    level = converter.code_centre(DC_CODE, positive, negative) + converter.lock_shift(a, offset)
    inputs = np.concatenate([burst, np.full(AFTER_BURST, level)])
    codes, residues = model.convert(inputs, positive, negative, a, offset, transfer=transfer)
    clipped = np.count_nonzero((codes[:BURST] == 0) | (codes[:BURST] == model.TOP_CODE))
    if codes[BURST - 1] != model.TOP_CODE:
        raise measure.MeasureError(f"the over-range burst ends on code {codes[BURST - 1]}, not clipped")
    after = residues[BURST + SETTLE:]
    print(f"overrange_clipped = {clipped}")
    print(f"overrange_residue_lsb = {model.residue_peak_lsb(gain * after):.4f}")
    print(f"overrange_code_spread = {np.ptp(codes[BURST + SETTLE:])}")


if __name__ == "__main__":
    bench.command("model", main)
