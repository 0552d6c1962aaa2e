# KEMPAS

KEMPAS is a first-order passive noise-shaping SAR ADC hard macro on IHP SG13G2, built from sg13_lv devices. It is the pilot-tone and average-power monitor channel of an optical transceiver. An 8-bit differential capacitor DAC converts at 10 MS/s from a 160 MHz clock, and the stored conversion error of one sample is fed back into the next through a second comparator input pair, so that the in-band quantization noise falls at an oversampling ratio of 4 (1.25 MHz band). The channel is duty-cycled, with a power-down pin and a defined wake-up.

```
             VDD ──[kempas_header]── VDDA (clamped to VSS by DISCH)
                                       │
 INP ─[kempas_bootsw]─ TOPP ─┬─────────┼──────────── kempas_cdac ── BP7..BP0 ── kempas_drivers ── VREF
                             │  ┌──────┴──────────┐
                             └──┤ kempas_core     ├── OUTP, OUTN ──> kempas_seq (logic)
                             ┌──┤ comparator,     │     SAMPLE CMPCLK CLEAR SHARE CMREF
                             │  │ residue C_R x 2 │     DP[7:0] DN[7:0] HDR_EN DISCH <──┘
                             │  └──────┬──────────┘
                             │      MIDDLE ──[kempas_cmref]── near VREF/2 in the wake restore
 INN ─[kempas_bootsw]─ TOPN ─┴────────────────────── kempas_cdac ── BN7..BN0 ── kempas_drivers ── VREF
```

## Results

The comparator core is simulated from its extracted layout in every bench of signoff/kempas.toml, and the other blocks from their schematics with estimated wire loads ("extracted" below). Every row of signoff/kempas.toml comes from the `signoff run signoff/kempas.toml` in the .ci/run of commit 4d447a5 on a clean clone, and the core_decision row from `signoff run signoff/kempas_core.toml` in the same run. The loop's own a comes from `signoff sim` runs of the sine_loop records (records/sine.toml) on the same core. Corners are typ (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs passives) and fast_hot (ff, 1.32 V, 85 C, bcs passives), with eight fixed-seed mismatch samples a corner where a row names them. ngspice draws each device's mismatch in the order in which it expands the netlist, so a sample of one bench's deck is not the same set of devices as the sample with the same number in another bench, or on another drawing of the core. The datasheet (doc/datasheet.md) gives the electrical characteristics, and doc/crossings.md the crossing runs.

| Row | Limit | typ | slow_cold | fast_hot | Source | State |
|---|---|---|---|---|---|---|
| residue_a, judged on the loop's own a: sine_loop records, nominal devices (residue bench, 8 mismatch samples) | 0.80 to 1.02 | 0.913 (0.914 to 0.937) | 1.016 (0.882 to 0.932) | 0.861 (0.920 to 0.939) | extracted, signoff sim (bench: CI run) | missed in mismatch sample 8 at slow_cold, 0.741 (run by hand; 0.883 in sample 8 at fast_hot; other samples not run; signoff/pending); within the limit with nominal devices |
| offset (own row), 8 mismatch samples | -16 to 16 mV | -17.7 to 16.0 mV | -18.7 to 23.0 mV | -20.5 to 14.1 mV | extracted | missed in five of 24 samples (signoff/pending) |
| function_typ, function, worst code error | at most 8 LSB | 2.71 LSB | 2.65 LSB | 2.75 LSB | extracted | met |
| dc_transfer | at most 0.5 LSB | 0.006 LSB | 0.003 LSB | 0.013 LSB | extracted | met |
| power | at most 400 uW | 136.7 uW | | | extracted | met |
| pd_current, operating point at the power-down levels | at most 1000 nA | | 0.33 nA | 318.1 nA | extracted | met |
| wakeup, four wakes | at most 1000 ns | 613.2 to 618.2 ns | 613.2 to 618.2 ns | 613.2 to 618.2 ns | extracted | met |
| wake_held (own row), held input between two code centres | at most 1.5 LSB | 0.5 LSB | 0.5 LSB | 0.0 LSB | extracted | met |
| first_error (own row), four wakes | -0.5 to 0.5 LSB | -0.055 to 0.090 LSB | -0.029 to 0.059 LSB | -0.077 to 0.111 LSB | extracted and model | met |
| restore_cm (own row), four wakes | -10 to 10 mV | -4.6 to 1.2 mV | -8.5 to 0.2 mV | -3.5 to 5.3 mV | extracted | met |
| midway_loop (own row) | at most 0.25 LSB | 0.0 LSB | 0.0 LSB | 0.0 LSB | extracted | met |
| model_agreement | at most 0.3 LSB | 0.0 LSB | 0.0 LSB | 0.0 LSB | extracted and model | met |
| msb_decision, fine_decision (own rows) | at most 3.125 ns | 0.98, 1.01 ns | 1.48, 1.87 ns | 0.70, 0.71 ns | extracted | met |
| cm_spread (own row) | at most 5 mV | 6.4 mV | 5.5 mV | 8.2 mV | extracted | open, three attempts |
| header_ramp, header_droop, header_gate (own rows), both ends of supply and temperature | 200 ns, 10 mV, 50 mV | 134.5 ns, 8.16 mV, 0.19 mV | 157.7 ns, 7.48 mV, 0.06 mV | 115.9 ns, 8.82 mV, 0.60 mV | schematic | met |
| sndr, nominal devices | at least 56 dB | 60.07 dB | 60.34 dB | 59.93 dB | model | met |
| sfdr, nominal and 8 mismatch samples | at least 64 dBc | 67.3 to 78.8 dBc | 70.3 to 77.8 dBc | 65.6 to 75.1 dBc | model | met |
| loop_stability, nominal and 8 mismatch samples | at most 5 LSB | 2.76 to 3.17 LSB | 2.41 to 3.43 LSB | 2.82 to 3.43 LSB | model | met |
| word_sndr (own row), nominal devices | at least 56 dB | 57.63 dB | 57.69 dB | 57.60 dB | model | met |
| sndr_stretch, sfdr_stretch | 59 dB, 70 dBc | 60.07 dB | | 65.6 dBc in one sample | model | printed, sfdr_stretch missed |
| transistor_sfdr (records/sine.toml, make sine) | at least 64 dBc | not run | not run | not run | extracted | no 256-code record of the present core has been run (signoff/pending) |
| sequencer_bench, sequencer_reset | 0 | 0 failures, 0 unknown outputs | | | logic | met |
| flow_route, flow_setup_slack, flow_hold_slack | 0, at least 0 ns | 0, 0.179 ns, 0.075 ns | | | flow | met |
| core_decision (kempas_core.toml) | at most 3.125 ns | 0.99 ns | 1.84 ns | 0.69 ns | extracted core alone | met |

The worst code error is almost all the DAC's untrimmed gain (0.976 at typ), since the top-plate parasitics divide every weight. The model carries the front end's static transfer at each corner, so its sfdr and sndr include the front end's harmonics. A transistor sine record of the whole converter (`make sine`, outside CI) holds the codes' in-band SFDR to the same 64 dBc in a row of its own, transistor_sfdr, shown in the table from its own run.

A DC input never gives one steady code. A noiseless loop locks onto a code only within 0.5 / (1 + a) LSB of the code's centre, and it holds idle patterns of codes c - A and c + A at fs/2 whenever round(a A) = A. dcstep and wake therefore measure a and the comparator offset v at their corner and place every DC input at the predicted code centre plus v / (1 + a), and the midway step keeps an even number of codes. Since the restore leaves the first kept conversion within 0.15 LSB of a cleared residue, the DC steps of the CI run locked onto their codes with no idle pattern at the three corners (step means on their codes, model_agreement 0.0 LSB), as did the ss, -40 C crossing with bcs passives, which held A = 2 with the old restore. A DC record of that kind leaves the loop's own residue weight open, so dcstep prints no loop_a there. The cm_spread row stays open: the top plates' common mode steps up after the MSB because the first-stage tail starts that decision from a longer rest.

The sequencer takes 29,050 um2 of cells and 1,570 uW at 160 MHz (seqflow in the same CI run, power from a simulation of the routed netlist), most of it the WORD filter, whose registers are clock-gated.

## How it works

The input is sampled on the DAC top plates by bootstrapped NMOS switches. The comparator's main pair is not on the top plates while they track. Its gates are held at VSS while SAMPLE is high and joined to the top plates through bootstrapped switches in the core once the sampling switches are off, because a gate that tracks the input holds a charge that is cubic in it (a third harmonic near -60 dBc at fast_hot before this change). The sample is then shared with the gates, so the top plates keep 0.949 to 0.959 of the input over the three corners (model bench on the extracted core, .ci/run of commit 4d447a5), and the benches refer the DAC weights to the input through that sampling gain. Each side's array has 256 unit capacitors. Every weight from 128 down to 2 units is split into two halves, an upper half whose bottom plate rests at VREF (1.0 V) and a lower half that rests at VSS, and one more unit rests at VREF (B0) beside a dummy tied to VSS. Eight decisions follow, MSB first. After each one the side that compared higher takes the upper half of that weight down to VSS and the other side takes its lower half up to VREF, so the differential step equals the weight while the top plates stay at the sampled 0.5 V common mode. The eighth decision moves B0 on the higher side alone, half an LSB, so the top plates end each conversion holding the whole conversion error E(N) within half an LSB.

After the last decision the residue capacitors are shorted together (CLEAR) and then shared with the top plates (SHARE), so they keep k E(N). A second PMOS input pair, twice as wide as the main pair and on the same tail, sees the residue capacitors in every decision of the next conversion and adds the stored error with weight a = w k. The code is then D(N) = Vin(N) + q(N) - a E(N-1), and the noise transfer 1 / (1 + a z^-1) attenuates the band. The weight with which E(N-1) enters the code is the loop's own a, which benches/sine.py fits to the codes, top-plate residues and residue nodes of a transistor sine record: k from the residue nodes and w from the signs of the decisions. In 48-code records of the present core (sine_loop, signoff sim of records/sine.toml, nominal devices) it came out at 0.913 at typ (w from 2.02 to 2.18), 1.016 at slow_cold (2.40 to 2.51) and 0.861 at fast_hot (1.76 to 2.20), with k near 0.43 (0.41 at slow_cold). The residue bench reads a from trip points with the DAC's bottom plates on the converter's drivers and the residue nodes' common mode met to the top plates' at the decision, as SHARE leaves it in the loop: 0.914 to 0.937 at typ, 0.882 to 0.932 at slow_cold and 0.920 to 0.939 at fast_hot (results table), within 0.02 of the loop's a at typ, 0.07 over it at fast_hot and 0.11 under it at slow_cold; a 48-code record bounds w only loosely. The pole at -a must stay inside the unit circle. The residue capacitors (48.9 um a side) are sized so that a stays under 1 at fast_hot, where it had been highest; at slow_cold the record's fit lies at 1.016, within the residue_a row's 1.02, and an input held between two code centres settles after a wake at every corner (row wake_held). After a clipped conversion (code 0 or 255) SHARE is skipped.

Because every comparator input sits at the input common mode in every decision, the comparator's offset is the same in all eight decisions and only shifts the transfer. Both pairs are built from one 4 / 1.04 um unit (four a side for the main pair, eight for the residue pair), so the weight w is 2 by construction. The share and clear switches are bootstrapped NMOS switches of their own, and the clear switch is two switches in series, each boosted from its own side, so that it leaves no charge of its own across the residue capacitors. The comparator's SR latch is buffered from the latch outputs, because its state otherwise shows up as hysteresis. The failures that led to these choices are in [doc/failures.md](doc/failures.md).

In power-down the sequencer finishes the conversion, turns the header off and, two cycles later, clamps VDDA to VSS. Every analog control is held low, so the drivers keep the bottom plates at rest. On release the clamp opens, the header turns on two cycles later with a soft-started gate, and the sequencer waits 64 cycles (400 ns) with every analog control low. Through the wait CMREF switches a resistor divider (kempas_cmref) onto the node between the two residue clear switches, which holds it 17 mV under VREF/2, where the top plates' common mode sits in the decisions because the main pair's gates join them from VSS, and CLEAR stays high for the last 32 cycles, so both residue capacitors return to the common mode after a long power-down. One conversion then runs with CMREF still on. Its CLEAR finds the top plates near the common mode, as every later CLEAR does, and it is discarded with no SHARE and no code. The first kept code comes 96 cycles (600 ns) after the clamp opens.

| Block | File | Contents |
|---|---|---|
| kempas_bootsw | circuits/kempas_bootsw.sp | Bootstrapped NMOS sampling switch, one side |
| kempas_cdac | circuits/kempas_cdac.sp | One side's split binary cap_cmim array, 256 units of 2.6 x 2.6 um, each its own instance |
| kempas_drivers | circuits/kempas_drivers.sp | One side's bottom-plate inverters on VREF, two a weight, with VREF decoupling |
| kempas_core | circuits/kempas_core.sp | Double-tail comparator with main and residue PMOS pairs on one first-stage tail, SR latch, bootstrapped switches that join the main pair's gates to the top plates after sampling, bootstrapped clear and share switches, residue capacitors |
| kempas_header | circuits/kempas_header.sp | PMOS header with gate soft-start, VDDA decoupling and clamp |
| kempas_adc | circuits/kempas_adc.sp | Top level of the macro, with estimated wire loads on the control lines |
| kempas_seq | rtl/kempas_seq.sv | Sequencer with the WORD filter, run inside ngspice through d_cosim and Verilator (circuits/kempas_seq.sp) |
| WORD taps | kempas/decimator.py | The filter's integer taps, shared by the sequencer and the model |
| Model | kempas/model.py | The loop model of errors and noise |

At the top level the P side's drivers take D = DP and U = DN, and the N side's D = DN and U = DP, so a decision of 1 moves the P side down and the N side up.

## Use

Set up and run the main job (installs the Python packages, builds the sequencer model and the core layout from source, runs `signoff run` on every configuration in signoff/ and prints the open items):

    make all

Run the tests:

    make test

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice 45, Verilator, Magic, KLayout and the IHP SG13G2 kit under PDK_ROOT. `make all` installs numpy, pytest and matplotlib with pip. `signoff run` ends with its verdict, and only a last line of SIGNOFF PASS is signed off. Until then the run ends SIGNOFF OPEN, and every row, part and planted fault that is not yet met or built stands in signoff/pending with its reason.

`make layout` draws the comparator core on its own (layout/README.md). `make crossings` runs each block's shortest bench at the crossings of supply, temperature and passives and writes doc/crossings.md (27 minutes on 4 jobs, 104 CPU minutes, not part of CI). `make oxide` runs a cold wake and the first conversions at ff, 1.32 V and -40 C and prints the largest gate-to-end voltage of every boosted switch (doc/failures.md, Oxide voltage in the wake). `make plots` redraws the datasheet's plots from the folders that `signoff run signoff/kempas.toml` leaves.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| residue | Core with both DACs as load, their bottom plates on the converter's drivers with VREF through 10 ohm, and both sampling switches from 50 ohm sources. A stored error of plus and minus 4 LSB is shared onto the residue capacitors through the real clear and share switches, then the trip point is found by bisection, all in one ngspice process with steps of at most 50 ps. The residue capacitors start where their common mode meets the top plates' at the decision, as SHARE leaves them in a running loop, which two first runs find. The searches are at decision 1, at decision 8 after bits 7 to 1 of code 0xAA have switched, and with the common mode 50 mV low and high. A last pair of runs stores 16 LSB of either sign and clears it | a at decisions 1 and 8 (row residue_a), offset_mv (own row offset), offset_cm_change_mv, clear_left_pct, clear_injection_mv |
| decision | Core with both DACs as load, a large decision to set the latch the other way, then 1 mV either way at 0.5 V common mode, and 0.05 mV either side of the comparator's own threshold, found first by bisection after a large decision of either sign, with the clock high for 6.2 ns so that a slow decision is still timed | msb_decision_ns, fine_decision_ns (own rows msb_decision, fine_decision), offset_uv, hysteresis_uv |
| header | Header loaded by the core and both sampling switches, wake, two conversions, power-down, at both ends of supply and temperature on every process corner | ramp_ns, vdda_droop_mv, gate_mv_at_start (own rows header_ramp, header_droop, header_gate), pd_current_na, inrush_ma |
| dcstep | DAC weights simulated on the macro and a and the offset from a short decision-1 bisection, then the whole converter with its sequencer from a discharged start: wake, restore with its discarded conversion, one warm-up conversion, four steps of six conversions (codes 19, 90, 166 and 237, each where the loop locks) and one step of seven on the edge between codes 110 and 111. The model converts the same inputs | code_error_lsb, inl_lsb, power_uw, midway_error_lsb, cm_spread_mv (own row cm_spread), model_error_lsb, offset, lock shift and half-window, step means, DAC gain, top-plate residue of every kept conversion, the loop's own k, w (with the range of w that its decisions allow) and a where the decisions bound w |
| wake | DAC weights and the decision-1 bisection as in dcstep, then the whole converter from a discharged start with PD held: release at 60 ns onto code 19, then three times power-down entered in the middle of a conversion, the input moved while down (to codes 237, 90 and 166) and released after 0.5, 0.1 and 0.1 us, six kept conversions after each release. The model converts each input from a cleared residue | wake_ns for every release (row wakeup), pd_current_na (operating point at the sequencer's power-down levels, supply, reference and both inputs), pd_window_*_na (mean over the last 300 ns before the second release), first_code_ns, first_error_lsb (own row first_error), restore_cm_mv (own row restore_cm) |
| wake_held | The whole converter from a discharged start with PD held, released at 60 ns onto a held 0.2989 V differential, between the centres of codes 166 and 167, and converted until eight codes have followed the first 1 us | deviation_lsb (own row wake_held: the largest distance of those eight codes from their mean), settled_code, wake_ns, every code after the release, and the loop's own k, w and a where the decisions bound w |
| model | DAC weights with mismatch, a and the offset from a decision-1 bisection, the front end's static transfer (below), and the comparator's input-referred noise from .noise at the integration-phase operating point (an estimate), then the model: 16,384 conversions of a -1 dBFS tone at 0.1, 0.5 and 0.9 of the band, a 0 dBFS record and an over-range burst followed by a DC input | sndr_db, sfdr_dbc, residue_peak_lsb (worst of the three tones), word_sndr_db (own row word_sndr), word_sndr_edge_db, overrange_residue_lsb, the parameters |
| sine | Outside CI (`make sine`, records/sine.toml). DAC weights, a and the front end's static transfer as in model, then the whole converter with its sequencer and the extracted core: a -1 dBFS sine at 273 kHz (7 cycles in 256 codes) after four warm-up conversions. The model converts the same inputs, noiseless. `records/run.sh sine_short` runs the same bench on 128 codes with 5 cycles (391 kHz) and `records/run.sh sine_loop` on 48 codes with 1 cycle (208 kHz), both with no row; the second is for the loop's own k, w and a | sfdr_dbc (row transistor_sfdr), sndr_db, the second and third harmonics of the codes and of the reconstructed sample (each code plus its top-plate residue), the model's figures, residue_peak_lsb, loop_k, loop_w and loop_a |
| seqbench | Icarus testbench of the sequencer around a behavioural model of the analog part, WORD checked against kempas/decimator.py | failures (row sequencer_bench) |
| seqreset | Icarus reset test at power-up, mid-conversion and in power-down | unknown_outputs (row sequencer_reset) |
| seqflow | The sequencer through the stock OpenROAD flow, timed at the slow and fast corners with a 5 % derate, power from a simulation of the routed netlist | route_violations, setup_slack_ns, hold_slack_ns, power_uw, cell_area_um2 |

The front end's static transfer (kempas/frontend.py) is simulated on the macro at each corner, in the model and sine benches. Nine DC inputs from -0.95 to 0.95 V are each sampled, the bits of their noiseless conversion are switched at once and one CMPCLK pulse follows. Each input's code centre plus its top-plate residue, over the sampling gain, is the input that the loop sees, and a fifth-order polynomial through the nine points, less its constant, which the offset already holds, bends every input of the model before its loop.

CPU time of one run, one ngspice thread, on the present core, from the .ci/run of commit 4d447a5 on a clean clone with 8 cores (wall time of each run from its files' times, with the runs sharing the machine): residue about 10 minutes a run (24 runs, eight side by side), model 5 to 7 (27 runs), dcstep and wake 26 to 27 a corner each, wake_held 10 to 11 a corner, header about 15 seconds a point, seqflow about 8 to 10 minutes, seqbench and seqreset a few seconds. The residue bench takes steps of at most 50 ps, which took a third more CPU time than 100 ps in a scratch run of one sample, since 100 ps stopped another sample with "timestep too small". The converter decks take steps of up to 500 ps, since 1 ns stopped a wake and a sine record at slow_cold, the front-end deck up to 300 ps and core_alone in signoff/kempas_core.toml up to 20 ps. That .ci/run took 1 h 35 min of wall time and 634 CPU minutes (38,038 s user, by /usr/bin/time), with two niced ngspice records sharing the machine. Of that, the spec group of `signoff run signoff/kempas.toml` took 79 minutes, its faults 13 and the spec group of signoff/kempas_core.toml 3. On a machine with only 2 cores it would take at least 317 minutes, against the 120 allowed, so the benches' CPU time must come down by about three times (signoff/pending, ci_cpu_time). The largest parts are the residue and model benches (24 and 27 runs), dcstep and wake, and the fault runs, whose planted DAC slip runs the model bench again. A 48-code sine_loop record takes about 37 CPU minutes (2,209 and 2,267 s user in two runs by hand), and a 256-code record of `make sine` more than 3.5 CPU hours (about a minute a conversion).

Inputs come from 50 ohm sources with 1 ns edges, VREF from 1.0 V through 10 ohm, and the clock with 50 ps edges. The sequencer's outputs reach the macro through XSPICE bridges with 100 ps edges, which stand for its output cells. Benches hold no ideal element inside or between the analog blocks. The core alone is also simulated from its layout in signoff/kempas_core.toml (benches/core_alone.sp).
