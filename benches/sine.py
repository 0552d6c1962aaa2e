#!/usr/bin/env python3
"""A -1 dBFS sine under a third of the band through the whole converter on transistors."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kempas import bench, converter, frontend, measure, model, residue

# first conversion after reset, the 64-cycle wait and the restore's discarded conversion
FIRST_CONVERSION = 546.875e-9
WARMUP = 4

# 7 cycles in 256 codes, 273 kHz, so that the second and third harmonics lie
# in the 32 bins of the band. A noiseless ideal loop with this corner's
# weights gives about 68 dBc of in-band SFDR on such a record, where 48 codes
# gave only 60 to 64 dBc from quantization alone.
CODES = 256
TONE = 7

# The short record, 5 cycles in 128 codes (391 kHz), takes half the time and
# carries no row: an ideal noiseless loop with binary weights gives 62.6 to
# 68.8 dBc of in-band SFDR on it from quantization alone, for a from 0.8 to 1
# and offsets up to 10 mV. Its reconstructed sample, which has no
# quantization, still shows the front end's own harmonics.
SHORT = {"codes": 128, "tone": 5}

# The loop record, 1 cycle in 48 codes (208 kHz), carries no row either. It
# is for the loop's own k, w and a, which its decisions bound, in about an
# hour of one ngspice thread.
LOOP = {"codes": 48, "tone": 1}

# About a minute of one ngspice thread a conversion on the present core (dcstep),
# so about 4.5 hours for the 256-code record and 2.3 for the short one
TIMEOUT = 6.5 * 3600
RELTOL = 5e-4
LEVEL_DBFS = -1.0
PHASE = 0.3


def main():
    records = {"--short": SHORT, "--loop": LOOP}
    if sys.argv[1:] and (len(sys.argv) != 2 or sys.argv[1] not in records):
        raise measure.MeasureError(f"unknown arguments {sys.argv[1:]}; give none, --short or --loop")
    chosen = records[sys.argv[1]] if sys.argv[1:] else {"codes": CODES, "tone": TONE}
    length, tone = chosen["codes"], chosen["tone"]
    env = bench.environment()
    folder = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    vref = float(env["SIGNOFF_VREF"])
    positive, negative, gain = converter.side_weights(folder)
    a, offset = residue.a_and_offset(folder, vdd, vref)
    transfer = (frontend.fit(*frontend.transfer(folder, positive, negative, gain)), np.max(frontend.INPUTS))

    # the tone's phase is PHASE at the end of the first conversion's sampling
    count = WARMUP + length
    frequency = tone * model.CODE_RATE / length
    amplitude = model.FULL_SCALE * 10 ** (LEVEL_DBFS / 20)
    first_sample = FIRST_CONVERSION + 5.5 * converter.PERIOD
    start_phase = PHASE - 2 * np.pi * frequency * first_sample
    sources = converter.sine_sources(amplitude, frequency, 0.0, start_phase)
    starts = FIRST_CONVERSION + converter.CONVERSION * np.arange(count)
    stop = starts[-1] + 15 * converter.PERIOD
    table = converter.run("sine", stop, [], 0.0, [(0, 0)], sources=sources, timeout=TIMEOUT, reltol=RELTOL)

    sampled, code_times, codes, plates = converter.conversions(table, vdd)
    expected = starts + 5.5 * converter.PERIOD
    if len(sampled) != count or np.max(np.abs(sampled - expected)) > 1e-9:
        raise measure.MeasureError("conversions are not where the schedule put them")

    # codes, and each code's centre plus its top-plate residue, which is the
    # sampled input without quantization
    kept = slice(WARMUP, None)
    record = codes[kept].astype(float)
    sample = frontend.sampled_inputs(codes[kept], plates[kept] * converter.LSB, positive, negative, gain)

    # the model on the same inputs, noiseless, since devices are silent in a transient
    inputs = amplitude * np.sin(2 * np.pi * tone * np.arange(-WARMUP, length) / length + PHASE)
    model_codes, _ = model.convert(inputs, positive, negative, a, offset, transfer=transfer)
    model_record = model_codes[kept].astype(float)

    print(f"sfdr_dbc = {model.sfdr_dbc(record, tone):.2f}")
    print(f"sndr_db = {model.sndr_db(record, tone):.2f}")
    print(f"second_harmonic_dbc = {model.harmonic_dbc(record, tone, 2):.2f}")
    print(f"third_harmonic_dbc = {model.harmonic_dbc(record, tone, 3):.2f}")
    print(f"sample_third_harmonic_dbc = {model.harmonic_dbc(sample, tone, 3):.2f}")
    print(f"sample_second_harmonic_dbc = {model.harmonic_dbc(sample, tone, 2):.2f}")
    print(f"sample_sfdr_dbc = {model.sfdr_dbc(sample, tone):.2f}")
    print(f"model_sfdr_dbc = {model.sfdr_dbc(model_record, tone):.2f}")
    print(f"model_sndr_db = {model.sndr_db(model_record, tone):.2f}")
    print(f"model_third_harmonic_dbc = {model.harmonic_dbc(model_record, tone, 3):.2f}")
    print(f"residue_peak_lsb = {model.residue_peak_lsb(plates[kept] * converter.LSB):.3f}")
    print(f"a_decision_1 = {a:.4f}")
    print(f"offset_mv = {1e3 * offset:.3f}")
    converter.print_loop_coefficient("sine", table, vdd)


if __name__ == "__main__":
    bench.command("sine", main)
