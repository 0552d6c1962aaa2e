# KEMPAS

KEMPAS is a first-order passive noise-shaping SAR ADC hard macro on IHP SG13G2, built from sg13_lv devices. It is the pilot-tone and average-power monitor channel of an optical transceiver. An 8-bit differential capacitor DAC converts at 10 MS/s from a 160 MHz clock, and the stored conversion error of one sample is fed back into the next through a second comparator input pair, so that the in-band quantization noise falls at an oversampling ratio of 4 (1.25 MHz band). The channel is duty-cycled, with a power-down pin and a defined wake-up.

```
             VDD ──[kempas_header]── VDDA (clamped to VSS by DISCH)
                                       │
 INP ─[kempas_bootsw]─ TOPP ─┬─────────┼──────────── kempas_cdac ── BP7..BP0 ── kempas_drivers ── VREF
                             │  ┌──────┴──────────┐
                             └──┤ kempas_core     ├── OUTP, OUTN ──> kempas_seq (logic)
                             ┌──┤ comparator,     │     SAMPLE CMPCLK CLEAR SHARE      
                             │  │ residue C_R x 2 │     DP[7:0] DN[7:0] HDR_EN DISCH <──┘
                             │  └─────────────────┘
 INN ─[kempas_bootsw]─ TOPN ─┴────────────────────── kempas_cdac ── BN7..BN0 ── kempas_drivers ── VREF
```

## Results

All converter figures below are from the schematic (transistors with estimated wire loads, the comparator core's set to the totals of its extraction) of the double-tail comparator, from the `signoff run signoff/kempas.toml` in the .ci/run of commit ee69279 on a clean clone, whose circuits, benches and configuration this commit keeps. The core_decision figures are from the extracted layout of the core, from `signoff run signoff/kempas_core.toml` made while designing, which ends SIGNOFF PASS. The run simulates every row at the corners the row names (typ: tt, 1.2 V, 27 C; slow_cold: ss, 1.08 V, -40 C, wcs passives; fast_hot: ff, 1.32 V, 85 C, bcs passives), in eight fixed-seed mismatch samples at each corner for the residue bench, and at both ends of supply and temperature on every process corner for the header. Rows of the model and the sequencer have no figure yet and stand on the pending list.

| Row | Limit | typ | slow_cold | fast_hot | State |
|---|---|---|---|---|---|
| residue_a, a at decisions 1 and 8, 8 mismatch samples | 0.80 to 1.02 | 0.872 to 0.884 | 0.852 to 0.868 | 0.892 to 0.901 | met |
| offset (own row), untrimmed, 8 mismatch samples | -16 to 16 mV | -12.1 to 6.1 mV | -12.5 to 7.3 mV | -11.0 to 7.3 mV | met |
| function_typ, worst code error | at most 8 LSB | 4.97 LSB | | | met |
| function, worst code error | at most 8 LSB | 4.97 LSB | 4.73 LSB | 5.36 LSB | met |
| dc_transfer, inner step means from the line | at most 0.5 LSB | 0.006 LSB | 0.002 LSB | 0.040 LSB | met |
| power, supply and reference at 10 MS/s | at most 400 uW | 134.6 uW | | | met |
| pd_current, supply, reference and inputs | at most 1000 nA | | | 298.5 nA | met |
| wakeup, from a discharged start and from a power-down entered mid-conversion | at most 1000 ns | 568.2 ns | 568.2 ns | 568.2 ns | met |
| midway_loop (own row), step on a code edge | at most 0.25 LSB | 0.1 LSB | 0.1 LSB | 0.1 LSB | met |
| msb_decision (own row), 1 mV at 0.5 V common mode | at most 3.125 ns | 1.03 ns | 1.55 ns | 0.74 ns | met |
| fine_decision (own row), 0.05 mV either side of the threshold | at most 3.125 ns | 1.08 ns | 1.96 ns | 0.75 ns | met |
| cm_spread (own row), top-plate common mode over the eight decisions | at most 5 mV | 7.8 mV | 6.5 mV | 9.9 mV | open |
| header_ramp (own row), worst over 1.08 and 1.32 V, -40 and 85 C | at most 200 ns | 134.4 ns | 157.7 ns | 115.9 ns | met |
| header_droop (own row), same | at most 10 mV | 8.31 mV | 7.85 mV | 8.77 mV | met |
| header_gate (own row), same | at most 50 mV | 0.19 mV | 0.06 mV | 0.60 mV | met |
| core_decision (kempas_core.toml), 0.05 mV past the threshold, extracted core alone | at most 3.125 ns | 0.99 ns | 1.84 ns | 0.69 ns | met |
| loop_stability, sndr, sfdr, model_agreement | | | | | model not built |
| sequencer_bench, sequencer_reset, flow rows | | | | | not built |

The worst code error is almost all gain error. Top-plate sampling divides the DAC by the whole top-plate capacitance, which the input pair's gates and the wiring raise by about 0.14 pF, so the DAC unit is 2.6 x 2.6 um (doc/failures.md, DAC gain on the extracted core). The offset is the comparator's, untrimmed, and includes the charge that the sampling, share and clear switches leave.

The share and clear switches lift their boost capacitors from REF, a node of the core made by two diode-connected NMOS from VDDA. Lifted from the residue nodes, as before, each pulse drew its gate charge out of them, and the loop grew from conversion to conversion. One row is open on the schematic. The top-plate common mode steps by up to 10 mV after the MSB (cm_spread), because the comparator's tail starts the MSB from a longer rest than the later decisions. Three attempts at it are recorded in doc/failures.md and signoff/pending.

The drawn core (layout/README.md) passes DRC and LVS and decides within the phase at every corner on its extracted netlist. It is 5,572 um2 (kempas_core.area_um2), against the plan's 3,600 um2, because the share and clear switches need their own boost capacitors and the residue capacitors grew with the DAC. With the extracted core in every converter bench (runs made while designing, not committed) the converter held function, dc_transfer and the decision rows, but a fell to 0.80 at slow_cold and the wake bench at slow_cold did not settle after its cold start, so the converter benches stay on the schematic for now (pending extracted_core). See doc/failures.md for the trials behind the sizes and doc/crossings.md for the crossing runs, which were made on the StrongARM core and have not been repeated on the double tail.

The design review and the cases found since are kept with their coverage in doc/design_review.rst.

## How it works

The input is sampled on the DAC top plates by bootstrapped NMOS switches. Each side's array has 256 unit capacitors. Every weight from 128 down to 2 units is split into two halves, an upper half whose bottom plate rests at VREF (1.0 V) and a lower half that rests at VSS, and one more unit rests at VREF (B0) beside a dummy tied to VSS. Eight decisions follow, MSB first. After each one the side that compared higher takes the upper half of that weight down to VSS and the other side takes its lower half up to VREF, so the differential step equals the weight while the top plates stay at the sampled 0.5 V common mode. The eighth decision moves B0 on the higher side alone, half an LSB, so the top plates end each conversion holding the whole conversion error E(N) within half an LSB.

After the last decision the residue capacitors are shorted together (CLEAR) and then shared with the top plates (SHARE), so they keep k E(N). A second PMOS input pair, twice as wide as the main pair and on the same tail, sees the residue capacitors in every decision of the next conversion and adds the stored error with weight a = w k. The code is then D(N) = Vin(N) + q(N) - a E(N-1), and the noise transfer 1 / (1 + a z^-1) attenuates the band. We keep a near 0.86 so that the pole at -a stays well inside the unit circle. After a clipped conversion (code 0 or 255) SHARE is skipped.

Because every comparator input sits at the input common mode in every decision, the comparator's offset is the same in all eight decisions and only shifts the transfer. Both pairs are built from one 4 / 1.04 um unit (four a side for the main pair, eight for the residue pair), so the weight w is 2 by construction. The share and clear switches are bootstrapped NMOS switches of their own, and the clear switch is two switches in series, each boosted from its own side, so that it leaves no charge of its own across the residue capacitors. The comparator's SR latch is buffered from the latch outputs, because its state otherwise shows up as hysteresis. The failures that led to these choices are in [doc/failures.md](doc/failures.md).

In power-down the sequencer finishes the conversion, turns the header off and, two cycles later, clamps VDDA to VSS. Every analog control is held low, so the drivers keep the bottom plates at rest. On release the clamp opens, the header turns on two cycles later with a soft-started gate, and the sequencer waits 64 cycles (400 ns) with every analog control low. It then holds SAMPLE and SHARE together for four cycles, which brings the residue capacitors back to the input common mode after a long power-down, clears them, and starts converting. The first code comes 88 cycles (550 ns) after the clamp opens.

| Block | File | Contents |
|---|---|---|
| kempas_bootsw | circuits/kempas_bootsw.sp | Bootstrapped NMOS sampling switch, one side |
| kempas_cdac | circuits/kempas_cdac.sp | One side's split binary cap_cmim array, 256 units of 2.6 x 2.6 um, each its own instance |
| kempas_drivers | circuits/kempas_drivers.sp | One side's bottom-plate inverters on VREF, two a weight, with VREF decoupling |
| kempas_core | circuits/kempas_core.sp | Double-tail comparator with main and residue PMOS pairs on one first-stage tail, SR latch, bootstrapped clear and share switches, residue capacitors |
| kempas_header | circuits/kempas_header.sp | PMOS header with gate soft-start, VDDA decoupling and clamp |
| kempas_adc | circuits/kempas_adc.sp | Top level of the macro, with estimated wire loads on the control lines |
| kempas_seq | rtl/kempas_seq.sv | Sequencer, run inside ngspice through d_cosim and Verilator (circuits/kempas_seq.sp) |

At the top level the P side's drivers take D = DP and U = DN, and the N side's D = DN and U = DP, so a decision of 1 moves the P side down and the N side up.

## Use

Set up and run the main job (installs the Python packages, builds the sequencer model and the core layout from source, runs `signoff run` on every configuration in signoff/ and prints the open items):

    make all

Run the tests:

    make test

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice 45, Verilator, Magic, KLayout and the IHP SG13G2 kit under PDK_ROOT. `make all` installs numpy and pytest with pip. `signoff run` ends with its verdict, and only a last line of SIGNOFF PASS is signed off. Until then the run ends SIGNOFF OPEN, and every row, part and planted fault that is not yet met or built stands in signoff/pending with its reason.

`make layout` draws the comparator core on its own (layout/README.md). `make crossings` runs each block's shortest bench at the crossings of supply, temperature and passives and writes doc/crossings.md. It takes about 20 minutes on 8 cores and is not part of CI.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| residue | Core with both DACs as load and both sampling switches from 50 ohm sources. A stored error of plus and minus 4 LSB is shared onto the residue capacitors through the real clear and share switches, then the trip point is found by bisection, all in one ngspice process: at decision 1, at decision 8 after bits 7 to 1 of code 0xAA have switched, and with the common mode 50 mV low and high. A last pair of runs stores 16 LSB of either sign and clears it | a at decisions 1 and 8 (row residue_a), offset_mv (own row offset), offset_cm_change_mv, clear_left_pct, clear_injection_mv |
| decision | Core with both DACs as load, a large decision to set the latch the other way, then 1 mV either way at 0.5 V common mode, and 0.05 mV either side of the comparator's own threshold, found first by bisection after a large decision of either sign, with the clock high for 6.2 ns so that a slow decision is still timed | msb_decision_ns, fine_decision_ns (own rows msb_decision, fine_decision), offset_uv, hysteresis_uv |
| header | Header loaded by the core and both sampling switches, wake, two conversions, power-down, at both ends of supply and temperature on every process corner | ramp_ns, vdda_droop_mv, gate_mv_at_start (own rows header_ramp, header_droop, header_gate), pd_current_na, inrush_ma |
| dcstep | DAC weights simulated on the macro, then the whole converter with its sequencer from a discharged start: wake, restore, two warm-up conversions and five steps of six conversions (codes 19, 90, 166 and 237 on their predicted centres, and one step on the predicted edge between codes 110 and 111) | code_error_lsb, inl_lsb, power_uw, midway_error_lsb, cm_spread_mv (own row cm_spread), step means and inputs, DAC gain, top-plate residue of every kept conversion |
| wake | Whole converter from a discharged start with PD held, release at 60 ns and twelve conversions near -85 % of full scale, power-down entered in the middle of a conversion, the input moved to near +85 % while down, release after 0.5 us, twelve conversions | wake_ns for both releases, pd_current_na (last 300 ns before the second release, supply, reference and both inputs) |

Time of one run, one ngspice thread, with eight runs sharing 8 cores, as the run folders of an earlier signoff run showed it: dcstep about 11.5 minutes a corner, wake about 9, residue about 3 a sample, decision about 1.7, core_alone (extracted core) about 1.5, header about 15 seconds a point. The spec group of signoff/kempas.toml took 1648 s in the .ci/run of commit ee69279; the times of single benches were not measured again for the larger DAC.

Inputs come from 50 ohm sources with 1 ns edges, VREF from 1.0 V through 10 ohm, and the clock with 50 ps edges. The sequencer's outputs reach the macro through XSPICE bridges with 100 ps edges, which stand for its output cells. Benches hold no ideal element inside or between the analog blocks. The core alone is also simulated from its layout in signoff/kempas_core.toml (benches/core_alone.sp).
