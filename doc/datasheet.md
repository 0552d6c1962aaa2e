# KEMPAS datasheet

KEMPAS is an 8-bit SAR ADC hard macro with first-order passive noise shaping on IHP SG13G2 (sg13_lv devices). It converts at 10 MS/s from a 160 MHz clock, and its error feedback lowers the quantization noise in a 1.25 MHz band (oversampling ratio 4). A decimation filter in the sequencer gives a 10-bit word at 2.5 MS/s. It serves as the pilot-tone and average-power monitor channel of an optical transceiver, and it has a power-down pin with a defined wake-up.

Every figure below names its source. "Extracted" means the whole converter on transistors with the comparator core simulated from its extracted layout and the other blocks from their schematics with estimated wire loads. "Model" means the loop model of kempas/model.py with its parameters simulated at that corner. Ngspice devices are silent in a transient, so noise figures come from .noise and are estimates.

## Block diagram

```
 PD, CLK, RST_N ──> kempas_seq (logic) ──> CODE[7:0], CODE_VALID, READY, WORD[9:0], WORD_VALID
                      │ SAMPLE CMPCLK CLEAR SHARE CMREF HDR_EN DISCH DP[7:0] DN[7:0]
                      v                                   ^ OUTP, OUTN
 VDD ──[header]── VDDA                                    │
 INP ──[bootstrapped switch]── TOPP ── split cmim DAC ── drivers ── VREF
                                 └── comparator: main pair (TOP), residue pair (RES), residue C_R
 INN ──[bootstrapped switch]── TOPN ── split cmim DAC ── drivers ── VREF
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V, feeds VDDA through the header |
| VREF | supply | 1.0 V reference of the DAC drivers |
| VSS | supply | ground |
| INP, INN | analog in | differential input, 2.0 Vpp full scale at 0.5 V common mode |
| CLK | in | 160 MHz clock, 16 cycles a conversion |
| RST_N | in | asynchronous reset, low active; reset ends in the wake sequence |
| PD | in | power-down, high active, synchronised inside |
| CODE[7:0], CODE_VALID | out | code of each conversion, valid for one cycle |
| READY | out | high from the first code after a wake until power-down |
| WORD[9:0], WORD_VALID | out | decimated 10-bit word, one every four codes |

The macro's own pins towards the sequencer (SAMPLE, CMPCLK, CLEAR, SHARE, CMREF, HDR_EN, DISCH, DP[7:0], DN[7:0], OUTP, OUTN) are internal to the IP.

## Operation

A conversion takes 16 clock cycles. The bottom plates return to rest at cycle 0, the input is sampled on the DAC top plates from 0f to 5f, and eight decisions follow in cycles 6 to 13, MSB first. CLEAR in cycle 14 shorts the two residue capacitors, and SHARE in cycle 15 shares them with the top plates, so that the next conversion's eight decisions see the stored error with weight a (1.016 at slow_cold, 0.913 at typ and 0.861 at fast_hot, fitted to 48-code transistor sine records with nominal devices). After a clipped conversion (code 0 or 255) SHARE is skipped.

The code follows D(N) = Vin(N) + q(N) - a E(N-1), so the quantization noise is shaped by 1 / (1 + a z^-1). A DC input does not give one steady code. The loop either locks onto the code whose centre lies within 0.5 / (1 + a) LSB of the input, or holds an idle pattern of codes c - A and c + A at fs/2 whenever round(a A) = A. With the old wake restore the transistor records held A = 1, and A = 2 at the ss, -40 C crossing with bcs passives. With the new restore the first kept conversion starts within 0.15 LSB of a cleared residue, and every DC step of the CI run locked onto its code. These patterns lie outside the band, and WORD's filter removes them.

WORD is CODE through a 24-tap linear-phase FIR filter (taps in kempas/decimator.py, sum 4096), decimated by 4 and rounded to 10 bits, so WORD is four times the code scale. Its passband is flat within 0.05 dB to 0.625 MHz and its stopband is at least 50 dB down from 1.875 MHz. Word i ends with code 4i + 23 after a wake.

### Power-down and wake-up

With PD high the sequencer finishes the conversion, turns the header off and, two cycles later, clamps VDDA to VSS. On release the clamp opens, the header turns on two cycles later, and the sequencer waits 64 cycles (400 ns) with every analog control low. During the wait the residue capacitors are cleared to 17 mV under VREF/2 through a divider that is on only then, and one conversion follows that is discarded with no SHARE. The first kept code comes about 610 ns after the release.

![Wake-up](datasheet_wakeup.png)

## Electrical characteristics

Corners: typ is tt, 1.2 V, 27 C; slow_cold is ss, 1.08 V, -40 C with wcs passives; fast_hot is ff, 1.32 V, 85 C with bcs passives. Every row but those marked make sine, signoff sim or run by hand comes from the `signoff run signoff/kempas.toml` in the .ci/run of commit 4d447a5 on a clean clone. The row marked make sine is to come from the 256-code transistor sine records, the one marked signoff sim comes from `signoff sim` runs of 48-code sine records (sine_loop) on the same core, and the ones run by hand from the same bench with a mismatch sample's header. Devices are nominal unless mismatch samples are named.

| Parameter | Condition | slow_cold | typ | fast_hot | Unit | Source |
|---|---|---|---|---|---|---|
| Resolution | code / WORD | | 8 / 10 | | bit | |
| Conversion rate | 160 MHz clock | | 10 | | MS/s | |
| SNDR, code record in 1.25 MHz | -1 dBFS, worst of 0.1, 0.5, 0.9 of the band | 60.34 | 60.07 | 59.93 | dB | model |
| SNDR of WORD | -1 dBFS, 0.1 and 0.5 of the band | 57.69 | 57.63 | 57.60 | dB | model |
| SNDR of WORD at 0.9 of the band | -1 dBFS | 54.23 | 54.07 | 54.09 | dB | model |
| SFDR in band | -1 dBFS, nominal devices | 77.8 | 78.8 | 73.1 | dBc | model |
| SFDR in band with mismatch | -1 dBFS, 8 samples | 70.3 to 77.5 | 67.3 to 77.3 | 65.6 to 75.1 | dBc | model |
| Residue peak about its mean | -1 dBFS, nominal devices | 2.73 | 2.91 | 3.20 | LSB | model |
| Residue coefficient a, residue bench | decisions 1 and 8, 8 mismatch samples | 0.882 to 0.932 | 0.914 to 0.937 | 0.920 to 0.939 | | extracted |
| SFDR in band on transistors | -1 dBFS at 273 kHz, 256 codes; fast_hot also two mismatch samples | not run | not run | not run | dBc | extracted, make sine |
| Residue weight a of the loop | fitted to 48-code sine records (sine_loop), nominal devices | 1.016 | 0.913 | 0.861 | | extracted, signoff sim |
| Residue weight a of the loop, one mismatch sample | 48-code sine record, sine_loop's bench run by hand in mismatch sample 8 | 0.741, missed | | 0.883 | | extracted, run by hand |
| Comparator offset, untrimmed | 8 mismatch samples | -18.7 to 23.0 | -17.7 to 16.0 | -20.5 to 14.1 | mV | extracted |
| Comparator noise, input-referred | .noise at the integration-phase operating point | 447 | 526 | 598 | uV rms | estimate |
| Decision time, 0.1 mV | 0.5 V common mode | 1.87 | 1.01 | 0.71 | ns | extracted |
| Worst code error, untrimmed | four DC steps | 2.65 | 2.71 | 2.75 | LSB | extracted |
| DC transfer, inner steps from the line | inputs on the loop's locking points (code centre plus v / (1 + a)) | 0.003 | 0.006 | 0.013 | LSB | extracted |
| DAC gain | | 0.976 | 0.976 | 0.976 | | extracted |
| Power from VDD and VREF | 10 MS/s, sequencer excluded | 102.0 | 136.7 | 187.0 | uW | extracted |
| Power-down current | VDD, VREF and inputs, operating point at the power-down levels | 0.33 | | 318.1 | nA | extracted |
| Wake-up to settled codes | from release, within 1.5 LSB, four wakes | 613.2 to 618.2 | 613.2 to 618.2 | 613.2 to 618.2 | ns | extracted |
| Wake-up onto a held input between two code centres | 0.2989 V differential, codes after 1 us from their mean | 0.5 | 0.5 | 0.0 | LSB | extracted |
| First kept residue against a cleared one | four wakes | -0.029 to 0.059 | -0.055 to 0.090 | -0.077 to 0.111 | LSB | extracted and model |
| Residue common mode after the restore | against the top plates', four wakes | -8.5 to 0.2 | -4.6 to 1.2 | -3.5 to 5.3 | mV | extracted |

The loop's own a lies under 1 at typ and fast_hot. At slow_cold the record's fit gives 1.016, within the residue coefficient row's 1.02, where the residue bench reads 0.88 to 0.93; an input held between two code centres settles after a wake at every corner. The DC transfer row holds for inputs on the loop's locking points. At other inputs the five codes of a held input carry part of the loop's idle pattern, so their means lie further from the line.

The power-down current is what a long power-down settles to, the operating point at the sequencer's power-down levels. In the first microseconds after PD the floating top plates still drift, and their charge through the DAC's upper halves runs back into VREF, so a mean over a short window reads lower. The wake bench prints the mean over the 300 ns before its second release beside the row (at fast_hot 64.4 nA from VREF against 104.5 nA at the operating point, with VDD at 210.8 and 210.7 nA and the inputs at 2.2 and 2.8 nA). At typ the operating point depends on how ngspice reaches it: in the CI run it converged by gmin stepping and gave 5.9 nA (4.2 nA from VDD, 1.7 nA from VREF), against 11.4 nA in the window, while in a run of the same deck with the input 0.5 uV away gmin and source stepping failed and its transient fallback gave 423.7 nA, 384.3 nA of it from VREF. Which of the two is the settled state has not been shown, so no typ figure is given.

The model carries the front end's static transfer, fitted at each corner to a block simulation of the sampling switches, top plates and comparator input (kempas/frontend.py), so its SFDR and SNDR include the front end's harmonics. The row from `make sine` is to come from transistor sine records of the whole converter with the extracted core (-1 dBFS at 273 kHz, 256 codes, silent devices), none of which has been run on the present core.

![Output spectrum](datasheet_spectrum.png)

![WORD spectrum](datasheet_word_spectrum.png)

![DC steps](datasheet_dcsteps.png)

## Sequencer

From flow/seqflow.py in the same CI run, the stock OpenROAD flow on the kit's standard cells, routed with no violation.

| Parameter | Value |
|---|---|
| Cell area | 29,050 um2 |
| Flops and latches | 232 flops, 11 clock-gate latches |
| Worst setup slack, slow and fast corners, 5 % derate | 0.179 ns |
| Worst hold slack, same | 0.075 ns |
| Power at typical, 160 MHz | 1,570 uW, with activity from a simulation of the routed netlist over 256 conversions of random decisions |

The WORD filter takes most of the area. Its registers are clock-gated, which took the sequencer's power from 4,590 to 1,540 uW at the same activity (1,570 uW with the new restore).

## Area

| Block | Area | Source |
|---|---|---|
| Comparator core with residue capacitors and switches | 8,415 um2 (88.0 x 95.6 um) | drawn (layout/README.md) |
| DAC, both sides | about 9,900 um2 | estimate, 512 units of 2.6 x 2.6 um on a 4.4 um pitch |
| Sequencer | 28,510 um2 of cells | flow |

![Comparator core](kempas_core_layout.png)

Plots are generated by doc/plots.py (`make plots` after a `signoff run`). The ones here came from `signoff sim` runs at typ made while designing, before the converter decks moved to reltol 5e-4 (each plot's caption names its bench and view). Their legends give that run's figure for the one tone plotted (60.56 dB at 125 kHz), where the table gives the worst of three tones.
