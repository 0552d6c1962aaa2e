# Design failures

Each entry is a failure met while designing, with what caused it and how it was mended. Figures are from schematic simulations at the typical corner unless another is named.

## MSB decision too slow at slow_cold

In a scratch test of the core with both DACs as load (since replaced by the decision bench), the first comparator, with a 4 um main pair and a 4 um tail, took 2.71 ns to decide a 1 mV input at the MSB's 0.5 V common mode at slow_cold. At 1.08 V and -40 C the PMOS pair has about 0.5 V of gate drive left at that common mode.

Fix: an 8 um main pair at minimum length with an 8 um tail, and the residue pair and its tail scaled with them (2.44 ns, then 2.12 ns once the SR latch was buffered).

## Residue pair switched on too late

The first core gave each residue transistor its own tail, gated by NOR(ckb, RESEN) and an inverter. The residue bench measured a = -0.13 to -0.09 over eight mismatch samples. At decisions 5 to 8 the top plates sit near 30 to 50 mV, so the main pair is driven hard and the latch fires about 150 ps after CMPCLK rises. The residue tails came on two gate delays later and never took part.

Fix: the residue tail is driven by the same inverter output as the main tail, and the pair is enabled by switches in its drains that follow RESEN.

## PMOS drain switches with a dead zone

With PMOS drain switches alone the residue bench gave a = 0.08. The drains of the residue pair are reset to VSS with the integration nodes, and a PMOS switch with its gate at VSS passes nothing until its source rises past one threshold, which is after the main pair has done the integration.

Fix: each drain switch is a transmission gate whose NMOS half conducts from the start of integration (a = 0.69 before the residue capacitors were trimmed).

## Hysteresis from the SR latch

With the NOR SR latch loading the latch outputs directly, the trip point moved by 3.4 mV at decision 5 and 1 mV at decision 4 depending on the state held from the decision before (residue bench, SR latch state forced both ways). The gate capacitance seen at the latch outputs depends on the state of the other NOR input through the Miller effect.

Fix: an inverter on each latch output isolates the SR latch, which is now a NAND latch. The offset in a matched run fell to under 0.3 mV at every decision.

## Residue weight below two, and its spread over corners

The residue pair, twice as wide as the main pair and on a tail twice as wide, weighs less than 2 because its current passes the drain switches and the main pair's does not. With 16 um NMOS drain switches and residue capacitors of 1.33 times the top-plate capacitance the residue bench gave a = 0.69 at typical, and after trimming the capacitors to a = 0.875 at typical, slow_cold fell to 0.73, under the 0.80 of the residue_a row. The switches lose more at slow_cold, where their overdrive is least.

Matching the loss with always-on switches in the main pair's drains brought the spread down to 6 %, but the MSB decision at slow_cold (0.5 V common mode, 1 mV) then missed the 3.125 ns clock phase. Wider drain switches narrow the spread too, and load the integration nodes: 48 um gave 4.5 % but a 3.3 ns MSB decision, 32 um gives 7 % and 2.7 ns (scratch test of the core).

Fix: 32 um NMOS and 8 um PMOS drain switches, and residue capacitors of 35 x 35 um, trimmed for a = 0.871 and 0.875 at decisions 5 and 8 at typical (residue bench, no mismatch). slow_cold gives 0.806 and 0.815, and fast_hot 0.868 and 0.882, so the row's 0.80 to 1.02 holds at every corner without mismatch, while the plan's aim of 0.82 to 0.92 is missed at slow_cold. The MSB decision at slow_cold takes 2.66 ns in the decision bench, inside the 3.125 ns phase but over the plan's 2.5 ns budget. Both stay open for the corner work.

## Sampling switch lifted in power-down

In a scratch test of the switch alone (schematic, not kept in the repository), with VDDA clamped to VSS at fast_hot, the bottom plate of the boost capacitor crept up towards IN through the input device's leakage and lifted the switch gate to 0.58 V through the capacitor, so the switch was partly on in power-down.

Fix: the bottom-plate pull-down is made long and wide enough (2 / 0.3 um) to out-leak the 0.5 um input device, which holds the gate near 1 mV at DC in power-down.

## DC steps locked off their codes

The first dcstep placed its steps on the ideal code centres. In a run at typical with first-cut switch and header circuits (schematic, scratch run outside signoff), the top-plate parasitics gave the transfer a gain of 0.967, so each step sat up to 0.35 LSB from the converter's own code centre and the loop locked it onto a whole code. The step means came out as 15, 89, 167.6 and 240.6 and inl_lsb as 0.52, and the step meant to sit between codes 110 and 111 held code 110, with midway_error_lsb at 0.5.

Fix: dcstep first simulates the DAC weights of both sides on the macro and places every step on the code centre, or the code edge, that those weights predict. A rerun on the same scratch setup then gave inl_lsb = 0.014 and midway_error_lsb = 0.1.

## Comparator threshold moving between decisions

With monotonic switching, the residue bench at typical over the eight fixed-seed mismatch samples gave offsets of -5 to 6 mV at decision 1, -20 to 18 mV at decision 4 and -40 to 91 mV at decisions 5 and 8, so the threshold moved between decisions 4 and 5 by -38 to 70 mV (up to 9 LSB). In decisions 5 to 8 every input of the comparator sat within about 50 mV of VSS, so both PMOS pairs ran far into strong inversion, where the current-factor mismatch times half the overdrive sets the offset. A binary SAR has no redundancy to absorb a threshold that moves. Three trials on the core (a larger latch, a longer residue pair, a limited residue tail) moved the offset by no more than a factor of three and cost most of a.

In a first run the bench's bisection bracket of 70 mV was too narrow for these offsets, and a trip point pinned at the end of the bracket was taken as a measurement, which gave a = 0.13 in one sample. A bisection that never turned now fails the run.

Fix: the DAC was split so that the top plates stay at the input common mode in every decision. Each weight from 128 to 2 units is two halves, one resting at VREF and one at VSS, and a decision moves one half on each side in opposite directions. The residue pair now takes part in every decision on the main pair's tail, so RESEN, its drain switches and their loss of weight went away. The residue bench shows the offset moving by 0.03 mV at typ without mismatch, and by 0.09 to 1.5 mV in the mismatch samples at typ and slow_cold, when the common mode moves 50 mV either way. dcstep finds the top-plate common mode spreading by 12 to 15 mV over the eight decisions, more than the 5 mV aimed at, and that cause is still open. Even so, the threshold moves by well under one LSB between decisions, against up to nine LSB before.

## Random comparator offset at fast_hot

With one tail and the pairs at 0.26 um the offset reached 14.2 mV sigma at fast_hot, against a budget of 16 mV in every sample. Making the pair units four times larger in area (4 / 0.52 um) only brought the eight samples at fast_hot to -10 to 25 mV, because at 1.32 V the pairs run in strong inversion and integrate for a short time, so the latch's own mismatch reaches the input with little gain in front of it.

Trials, each on the same eight seeds at fast_hot (residue bench on the schematic, decision 1 only). Adding instances reorders the random draws of the devices after them, so rows with the symmetric clear are not seed for seed comparable with those above them.

| Change from 4 / 0.52 um pairs, 24 um tail | Offset range | Worst sample |
|---|---|---|
| none | -10.3 to 24.7 mV | 24.7 mV |
| tail 12 um | -7.5 to 20.4 mV | 20.4 mV |
| latch at 0.26 um length, twice as wide | -25.5 to 28.9 mV | 28.9 mV |
| pairs at 1.04 um | -7.4 to 21.3 mV | 21.3 mV |
| tail 8 um | -6.1 to 18.0 mV | 18.0 mV |
| tail 8 um, latch twice as wide at 0.13 um, symmetric clear | -7.1 to 16.6 mV | 16.6 mV |
| tail 8 um, pairs at 1.04 um, symmetric clear | -5.6 to 16.0 mV | 16.0 mV |
| both of the last two | -9.4 to 16.4 mV | 16.4 mV |
| the same, latch four times as wide | -10.0 to 16.2 mV | 16.2 mV |
| the same with a twice-wide latch, resets at 1 / 0.26 um | -8.1 to 12.1 mV | 12.1 mV |

The longer latch was slower to start, which lost more than its matching gained. The smaller tail helped most among the first changes, since it keeps the pairs nearer moderate inversion and lengthens the integration. Seed 5 stayed near 16 mV until the four reset devices of the latch were made longer: at 0.5 / 0.13 um their mismatch in turn-off and injected charge on the integration nodes was the largest part left. Turning the kit's mismatch off device by device to find such a source does not work, because a device with mismatch off draws no random number and every later device gets another draw.

The last row is the design. The 0.1 mV decision at slow_cold takes 2.76 ns in the decision bench (CI run), within the 3.125 ns clock phase and the plan's 3.0 ns.

## Share and clear too slow at slow_cold

With 4 um share switches and a 0.1 pF boost capacitor, the residue at slow_cold was still 3% short of its final value when SHARE fell (a debug run of the residue bench, no mismatch), and the two 8 um halves of the clear switch left 2.7% of the old residue. a came out at 0.79 at slow_cold against 0.85 at typ.

Fix: 8 um share switches with 0.2 pF, and 16 um clear halves with 0.4 pF of boost capacitance. The boost capacitor is now a parameter of the switch.

## Residue bench artefacts

Three faults of the residue bench itself were found while reading its records at slow_cold.

- A second CLEAR only 4 ns after the first found the clear switches without their boost, since the boost capacitor recharges over more than that at slow_cold, and reported 100% of the residue left in six of eight samples. The converter gives each switch a whole conversion. The clear check now stores its error with SHARE alone and clears once.
- The top plates took E through the sampling switches from 0.5 V in 6 ns and x in 6 ns, which at slow_cold leaves 3% of each step, and a came out 6% high. The top plates now start at E through .ic, and x gets 12 ns.
- The node between the two clear switches floats while CLEAR is low, so it now has an .ic in every bench, since an operating point that fails becomes a transient one and drops the other initial conditions.

## Clear switch offset

A single bootstrapped clear switch boosted from RESP drew the charge for its bottom plate from RESP alone and left 1.4 mV across the residue capacitors after every CLEAR (residue bench, clear_injection_mv, typ). Through the residue pair that is a systematic comparator offset of about 1.5 mV.

Fix: the clear switch is two switches in series, each boosted from its own side, so the charge is drawn symmetrically.

## Bootstrapped switches in an operating point

The first residue bench and the DAC-weight deck started with SAMPLE high. A bootstrapped switch that is on has no defined operating point, since its gate sits on a capacitor that DC ignores, and ngspice stopped with "timestep too small" at time zero. The old DAC-weight deck had passed by chance.

Fix: every bench starts with the switches off and the floating nodes set by .ic, and turns SAMPLE on after 0.2 to 0.5 ns.

## VDDA droop, inrush and ramp of the header

The header bench (the header loaded by the core and both sampling switches) gave 15.5 to 30.6 mV of VDDA droop under conversions with 5 pF of decoupling. Each decision draws up to 0.75 pC from VDDA within about 150 ps, mostly to charge the tail and the input pairs, and the header is held at 9.6 ohm by its power-down leakage. The VDDA-high detect tripped about a threshold below VDD, and the finish pull-down then slewed the rest of VDDA at once, 2.4 to 2.7 mA at ff once the decoupling was larger. The ramp took 211 ns at ss, 1.08 V, 85 C.

Fix: 50 pF of MOS decoupling, a detect on the header gate leaving its Miller plateau in place of the VDDA detect, and a shorter soft-start device (4.5 um). A wider header removed only 0.4 mV of droop for 30 nA more power-down current.

## Sequencer library missing without an error

In one set of wake runs the sequencer's library was being rebuilt when ngspice started. d_cosim printed a warning, went on with every sequencer output held low, and the bench failed later on a record without codes, which hid the cause.

Fix: a bench fails at once when ngspice cannot open a shared library or d_cosim fails to load (kempas/bench.py, with a test that loads a missing library).

## Whole-converter runs too long

dcstep at slow_cold stopped with "timestep too small" at 1.46 us when reltol was relaxed to 1e-3 to save time, so it stays at 1e-4. At 1e-4 dcstep takes about 23 minutes of CPU a corner and wake about 22 on the split DAC, and runs that shared the machine with the mismatch runs passed the benches' own 30-minute limit and were killed.

Fix: the limit of one ngspice run is 60 minutes, in the benches and in the configuration. CI then took 42 minutes. A later run of .ci/run on a clean clone, with the double-tail core, took 26 minutes on 8 cores, the spec group of signoff/kempas.toml 22 of them.

## Extracted StrongARM core too slow at slow_cold

The first drawn core was a StrongARM latch stacked on the input pairs. It passed DRC and LVS, but on its extracted netlist it decided 0.05 mV past its threshold in 3.70 ns at slow_cold (core_alone bench, 6 ns clock phase), against 2.76 ns for the schematic and the 3.125 ns phase. The integration nodes reached 0.4 V within 1.1 ns, but the latch outputs reached the NMOS threshold only at 2.3 ns, since at 1.08 V and -40 C the pairs leave little headroom for the latch above them. In scratch runs on the extracted netlist the wiring of oa and ob cost 0.36 ns and that of the SR latch 0.27 ns. Wider latch devices, a wider tail, stronger clock drive and shorter wiring each gave back 0.1 to 0.4 ns, and the best mix stayed at 3.1 to 3.3 ns.

Fix: a double-tail comparator. The first stage only integrates, and a latch on its own NMOS tail has the whole supply across it. The drawn double-tail core with its first sizes decided in 1.82 ns at slow_cold on its extracted netlist.

## Double-tail offset at fast_hot

With the latch inputs (XMIA, XMIB) at 8 / 0.26 um, the comparator offset at fast_hot spread from -41.6 to 43.0 mV over eight mismatch samples (scratch bisection of the core alone). These devices hold the latch outputs high until the integration nodes come within one PMOS threshold of VDDA, about 1.0 V at fast_hot, and by then the input pairs are in triode, so the first stage no longer has gain to cover the latch's own offset.

Fix: latch inputs at 6 / 0.13 um, which let go earlier, a 2 um latch tail and cross pairs 0.52 um long. The residue bench then gave offsets from -11.4 to 7.1 mV at fast_hot and -14.1 to 9.0 mV at slow_cold in eight samples (schematic with estimated wire loads), with 1.92 ns for the 0.1 mV decision at slow_cold (decision bench, schematic).

## Common mode moving at the MSB (open)

In the CI run of commit defb639 (StrongARM core, schematic), the dcstep bench at typ puts the top plates at 498.5 mV for decision 1 and at 502 to 510 mV after the MSB switches, then within 0.9 mV over decisions 2 to 8. The step grows with the input, from about 4 mV near mid-scale to 11 mV near 85% of full scale. The probable cause is the input pairs' gate capacitance, about 0.4 pF a side against 1.6 pF of DAC, which depends on voltage once the two top plates sit far apart after the MSB. The MSB sees a different common mode only for large inputs, where its decision is easy, but cm_spread measures all eight decisions and stays open.

On the double-tail core (schematic with estimated wire loads, dcstep at typ, signoff sim) the spread is the same, 11.8 mV, and reading the common mode 0.1 ns or 0.3 ns before each clock edge in place of at the edge changes it by under 0.3 mV, so it is no artefact of kickback at the edge. The step after the MSB is 3.7 mV at 0.125 V of differential input, 4.7 mV at 0.28 V and 11.6 mV at 0.8 V, close to 3.4 mV plus 12.5 mV/V2 times the square of the input. Scratch runs of one MSB step with ideal sampling switches and ideal bottom-plate steps (typ, schematic) gave no shift from the two DACs alone, 1.1 mV at 0.8 V of input with the core added and its clock low, and 4.4 mV with its clock running; at zero input the core gave -0.3 mV. The input pairs thus account for about a third of the shift at full scale. With the kit's drivers in place of the ideal steps the shift was 4.5 mV; runs with the bootstrapped sampling switches did not reach an operating point and were not finished. The rest, and the part that does not depend on the input, are not located yet. Read every 0.4 ns through one conversion at 0.8 V of input (the same dcstep record), the top plates sit at -1.5 mV from 0.5 V before decision 1. Each high phase of CMPCLK kicks their common mode up by about 50 mV, as the first-stage tail turns on under the input pair, and it falls back when the clock falls, while the DAC step settles within about 2.5 ns. After decision 1 it comes back only to about 9.5 mV, and after later decisions to within about 1 mV of that, still falling by about 1 mV when decision 3 is taken. So the shift is probably the part of the first kick that does not come back, at the one decision where one transistor of the pair is far off. Nothing has been changed for it yet; candidates are a smaller main pair, neutralising capacitors from the opposite drains, or a small preamplifier ahead of the pair.

Three changes were then tried on the double tail with the REF-boosted switches (dcstep in signoff sim, schematic, 2 um DAC unit). None was kept.

1. One extra CMPCLK pulse in cycle 5, whose decision is thrown away, ending as SAMPLE falls, so that the tail leaves tracking in the state it has between decisions. The spread fell to 6.1 mV at typ and 6.2 mV at fast_hot, so the tail's state at the MSB is most of the step. But the codes near the ends of the range moved by up to 10 LSB (a mean of 9 for the step at code 19 at fast_hot, worst code error 18.1 LSB), probably because that pulse's reset kicks the top plates unequally, with a full-scale input on the pairs, while the sampling switches open.
2. The same pulse one cycle earlier, so that its reset ends while the plates still track. The spread was 9.9 mV at typ and 11.8 mV at fast_hot, and the worst code error rose to 7.46 and 8.08 LSB (6.46 and 7.08 without the pulse).
3. A 1 um NMOS that pulls the tail to VSS whenever the clock is low, so that every decision starts from the same tail. The spread fell to 4.05 mV at typ and 5.15 mV at fast_hot. But the pairs' wells sit on the tail, so the pairs were held in accumulation while tracking. That added about 14 fF to each top plate (DAC gain 0.934 against 0.941 at typ), the worst code error at fast_hot rose to 9.08 LSB, the residue weight fell from 0.83 to 0.84 to 0.78 to 0.79 at typ for the same capacitors, and the offset reached -15.7 mV there (residue bench, 8 samples). On the drawn core the 1 V swing of the tail coupled onto a and b through the 7.7 fF between their tracks in the pair array, and the extracted core found no decision at slow_cold in core_alone.

cm_spread therefore stays open with these three records. The residue bench moves the offset by at most 0.66 mV for 50 mV of common mode (signoff run of signoff/kempas.toml, schematic, every corner and sample), so the spread moves the comparator's threshold by well under one LSB. Pulling the tail to a level near the pairs' turn-on, in place of VSS, and a pair array with less coupling from the tail to a and b are the next candidates.

## Decision bench on the extracted core

Moved onto the extracted core, the decision bench found no decision for the 0.1 mV step at typ: it stepped the input 0.05 mV either side of zero, and the drawn core has a systematic offset of -0.54 mV with 0.24 mV of hysteresis (decision bench, typ, extracted core, signoff sim). Its probable source is the unequal coupling of CMPCLK onto oa and ob in the layout (0.049 against 0.031 fF in the extraction); that was not tested on its own. The schematic had no systematic offset, so the old bench never showed it.

Fix: the bench first finds the threshold after a large decision of either sign by bisection, as core_alone does, and times the 0.1 mV decision 0.05 mV past each threshold. The 1 mV decision at the MSB stays 1 mV either side of zero. The offset remains well inside the 16 mV of the offset row.

## Tail-length fault not caught on the double tail (open)

The planted fault that gives the first-stage tail the pairs' 1.04 um length made the StrongARM core miss the 0.1 mV decision at slow_cold. On the drawn double tail, with the slip made in both the schematic and the layout script, the decision bench at slow_cold still timed the 0.1 mV decision at 2.74 ns (scratch signoff sim on a patched copy, extracted core), inside the 3.125 ns phase, and the signoff run of signoff/kempas.toml on the schematic did not catch it either, probably because the latch on its own tail no longer waits for the first stage to pull its outputs far. The fault stays in signoff/kempas.toml and on the pending list as a miss. A second slip in both views, the latch inputs XMIA and XMIB drawn at the cross pairs' 0.52 um, leaves the comparator with no decision within the phase at slow_cold in the same kind of run, and is planted beside it.

## Extracted core in the whole converter

With the drawn core's layout key in signoff/kempas.toml, so that every bench simulated its extracted netlist (one whole `signoff run` of that configuration, double-tail core, not committed), the comparator rows held but the converter did not. residue_a stayed within its limits (0.86 to 0.957, against 0.86 to 0.92 for the schematic; at slow_cold 0.94 to 0.96 against 0.90 to 0.92), the offset stayed within -12.5 to 6.5 mV, and the decisions took at most 1.49 ns (1 mV) and 1.88 ns (0.1 mV). But the worst code error of the DC steps was 26.0 LSB at typ and up to 48.6 LSB at slow_cold, the DC transfer was 3.1 to 9.1 LSB off the line, the midway step 1.5 LSB off at fast_hot, the wake bench at fast_hot ended with code 0 against a settled 8.8, and the VDDA droop reached 12.25 mV at ff, 1.32 V, 85 C against 10 mV.

In the dcstep record at typ, the top-plate residue after each conversion already swung by about plus and minus 1 LSB at the first step, where it should stay within half an LSB, then grew by a factor of about -1.35 a conversion through the steps at codes 90 and 166, to 20 LSB, and settled again at code 237. A scratch run of the converter at the code-166 input alone, from the same start, stayed bounded (residue nodes within 1.8 mV), so the growth depends on the history of the record. The extraction couples each top plate to its residue node by 7.8 to 8.3 fF and each first-stage output to the residue node of the same side by 4.9 fF, none of which the schematic has. In that scratch run the residue nodes moved by 0.35 % of each top-plate step, and their common mode drifted to 50 mV below 0.5 V over ten conversions (42 mV on the schematic), while the residue bench sets it to 0.5 V. The schematic later showed the same kind of growth at fast_hot, whose probable cause is given in the next note (Residue common mode below the top plates).

Fix so far: none. signoff/kempas.toml simulates the schematic with its estimated wire loads again, and the extracted core stays on the pending list with these figures. The next runs to make are the residue bench with the residue nodes' common mode 50 mV low, and the dcstep record with the residue nodes saved.

With the share and clear switches lifted from REF (Residue common mode below the top plates), the growth was gone. dcstep on the extracted core (signoff sim at each corner, 2 um DAC unit, residue capacitors 35.8 um) gave a worst code error of 8.94, 8.43 and 8.71 LSB at typ, slow_cold and fast_hot, almost all of it the DAC's gain (next note), with the step means within 0.2 LSB of their codes and the midway step 0.3 LSB off at typ. The DAC-weight deck found no operating point at slow_cold until REF was given a .nodeset, and at fast_hot it stopped at 0.9 ns with the default solver, where KLU goes on.

After the DAC unit grew to 2.6 um, one whole `signoff run` of signoff/kempas.toml with the extracted core (residue capacitors 44.8 um, not committed) met function_typ (6.08 LSB), function at typ and slow_cold (5.73 LSB), dc_transfer, power (126.4 uW), pd_current (297.6 nA), both decision rows, offset (-11.2 to 14.9 mV) and all three header rows. It missed residue_a, with a = 0.823 to 0.831 at typ, 0.780 to 0.796 at slow_cold and 0.843 to 0.853 at fast_hot against at least 0.80, and the wake bench at slow_cold, and the DAC-weight deck at fast_hot stopped as above. With the residue capacitors at 42.1 um (signoff sim, extracted core), a at slow_cold rose to 0.802 to 0.816, dcstep at fast_hot gave 6.53 LSB with the midway step 0.3 LSB off, and the wake bench at slow_cold still failed. After its cold start the codes near code 14 swung by 4 to 6 codes from one conversion to the next and were still swinging by 4 after twelve conversions. Already the first conversion left 1.8 LSB on the top plates, where a cleared residue should leave at most half an LSB, and the swing follows a loop with a near 1 for its first few conversions. The same bench on the schematic, with wire loads taken from the extraction, settled within 1 code in 568 ns. The cause is not found yet. The extraction couples each top plate to its residue node and each first-stage output to a residue node, which the schematic lacks.

Fix so far: the converter benches stay on the schematic. Its estimated wire loads now follow the extraction of the drawn core, REF included.

The wake miss at slow_cold was no fault of the core. The bench placed its two DC inputs by code number (codes 19 and 237 of an ideal transfer), not where the loop locks on that corner's DAC weights. A noiseless loop with a DC input holds a period-2 idle pattern of codes c - A and c + A that never decays whenever round(a A) = A, and the first conversion's error decides which A it takes. From the cold start the extracted core took A = 2 (codes 12 and 16 around 14.1), whose codes lie 2 LSB from their mean, against the 1.5 LSB of the wakeup row. Placed on the predicted code centres, the same inputs give A = 1 (codes 18 and 20 around 19, 236 and 238 around 237), and the extracted core woke in 568.2 ns at slow_cold, typ and fast_hot (wake bench, signoff sim at each corner).

The midway step was 0.3 LSB off for a related reason. In the dcstep record at typ every kept step held a period-2 pattern with A = 1 (top-plate residues near -1.04 and +0.85 LSB in turn), and the midway step alternated between codes 109 and 112. Five kept codes of a period-2 pattern give a mean a fifth of the swing off its centre, so the midway step read 110.2 against 110.5. The comparator offset, which the plan had suspected, moves the lock by only 0.04 to 0.05 LSB at the nominal corners (-0.6 to -0.7 mV, decision-1 bisection in the same runs).

Fix: the wake and dcstep benches first measure a and the comparator offset v at their corner (a short bisection at decision 1) and place every DC input at the predicted code centre plus v / (1 + a), where a noiseless loop locks. The midway step keeps six conversions after its discarded first one, so that a period-2 pattern averages out. midway_loop then gave 0.0 LSB at every corner, and dc_transfer at most 0.038 LSB (dcstep, signoff sim, extracted core). The four DC steps keep the specification's six conversions with the first discarded. Their means carry the same 0.2 LSB of the pattern, which the line through the outer two removes from dc_transfer. signoff/kempas.toml now simulates the extracted core in every bench.

## Residue common mode below the top plates

The first whole run of signoff/kempas.toml with the double-tail schematic (estimated wire loads) missed function at fast_hot (10.14 LSB against 8) and midway_loop there (1.1 LSB against 0.25). In its dcstep record the top-plate residue left after each conversion grew by a factor of about -1.3 a conversion from the step at code 237 on, to 6 LSB, which a loop with a = 0.87 cannot do. The residue bench, which measured a = 0.86 to 0.87 at fast_hot, starts its residue nodes at the 0.5 V common mode of the top plates. In a scratch run of the converter at typ with the residue nodes saved, they sat 30 to 42 mV below the top plates' common mode during the decisions, after ten conversions, and were still falling slowly. The decisions lift them by about 10 mV over a conversion, and CLEAR and SHARE take them down again, so this is probably the charge that the bootstrapped NMOS clear and share switches inject when they open, which SHARE gives back only in part. Both pairs share one tail, so a residue pair whose gates sit lower takes more of the tail current. A scratch residue bench at fast_hot (no mismatch) with the residue nodes started 50 mV low gave a = 0.948, against 0.867 from 0.5 V. The same kind of growth, from the step at code 90 on and at typ too, probably also broke the converter on the extracted core (Extracted core in the whole converter).

Scratch runs of the converter at fast_hot (code-166 input, residue nodes saved, schematic) traced where the charge goes. In steady state the decisions and sampling lift the residue nodes by about 8 mV, CLEAR takes them down by about 35 mV, SHARE averages them with the top plates, which sit within 1 mV of 0.5 V just before it, and SHARE's opening takes another 5 mV. A bootstrapped switch takes its own gate charge from the node its boost capacitor is referred to, and the clear switches are referred to the residue nodes, so every CLEAR draws that charge, about C_gate (VDDA + 0.5 V), from them and gives it to VSS when the gate falls. Two changes were tried (the first at typ, the second at fast_hot) and neither moved the residue nodes by more than 2 mV. With 200 fF on the node between the two clear switches, which otherwise falls to -0.66 V after CLEAR, that node stayed at -0.14 V. With the clear switches' boost referred to the top plates in place of the residue nodes, the top plates lost the charge instead (33 mV just before SHARE), and SHARE, which joins the two, gave the same common mode as before; the differential residue also picked up about 6 mV, which set the loop swinging.

A third scratch run at fast_hot referred the clear switches' boost to a 0.5 V node of its own, an ideal source behind 10 kohm with 10 pF, which stands for a VREF/2 divider. The residue nodes then sat 8 to 21 mV below 0.5 V during the decisions, against 41 to 54 mV before. That run, like the one without the change, stayed bounded at this input, so it does not yet show that the growth in the dcstep record is gone. Tying the node between the two clear switches to the same 0.5 V as well left them 11 to 24 mV below, no better. The rest comes mostly from CLEAR's and SHARE's own opening.

A fourth scratch run at fast_hot referred the share switches' boost to the same ideal node as well. The residue nodes then sat within 6.5 mV of the top plates' common mode through every conversion, and the node carried 1.5 uA on average.

Fix: every share and clear switch now lifts its boost capacitor from REF, a node of its own in the core, made by two equal diode-connected NMOS (1 / 4 um) from VDDA with about 4 pF of PMOS decoupling to VDDA. REF sits near 0.54 V at typ, 0.48 V at slow_cold and 0.60 V at fast_hot under that load (scratch operating points, schematic). It draws about 5 uA, and nothing in power-down, where VDDA is clamped. A divider from VREF would have needed a switch to stay off in power-down, and the level only sets the switches' gate drive. With the change, dcstep at every corner (signoff sim, schematic with estimated wire loads) gave a worst code error of 6.46, 6.08 and 7.08 LSB at typ, slow_cold and fast_hot, and the midway step within 0.1 LSB everywhere.

## VDDA droop with the double tail

With the double tail, the header bench found VDDA dipping during conversions by up to 12.5 mV at ff, 11.7 mV at tt and 10.9 mV at ss, each at 1.32 V (signoff run of signoff/kempas.toml, schematic), against at most 8.9 mV with the StrongARM core and the 10 mV of header_droop. Its first stage charges both integration nodes to VDDA in every decision, and the latch has a tail of its own. In one scratch run, 70 pF of decoupling in place of 50 pF gave 10.5 mV there, still over, and stretched the ramp at ss, 1.08 V, 85 C from 183 to 194 ns of its 200 ns, so it was not kept. The droop did not fall in proportion to the capacitance, so part of it is the header's own resistance.

The dip is a fast edge at each rising edge of CMPCLK, with a recovery time of about 0.5 ns, the header's 9.6 ohm against the decoupling (scratch header run at ff, 1.32 V, 85 C). It is not set by the decoupling's own channel resistance either, since halving its length moved it by 0.02 mV.

Fix: 100 pF of decoupling (4000 / 2 um), and the soft-start device shortened from 4.5 to 3 um, so that the larger capacitance still ramps in time. The header bench at every corner and crossing (signoff sim, schematic) then gave at most 8.35 mV of droop (ff, 1.32 V, 85 C), at most 157.6 ns of ramp (ss, 1.08 V, 85 C) and at most 4.45 mA of inrush (ff, 1.32 V, -40 C, against 2 mA before). With the larger DAC of the next notes, the signoff run of signoff/kempas.toml in the .ci/run of commit ee69279 (schematic) gave at most 8.77 mV of droop and 157.7 ns of ramp.

## DAC gain on the extracted core

Top-plate sampling divides the DAC's steps by the whole top-plate capacitance. With the 2 um unit (6.3 fF, 1.62 pF a side) the input pair's gates, the switches and the drawn core's wiring left a gain of 0.927 at typ and 0.921 at fast_hot on the extracted core (dcstep, signoff sim), against 0.941 on the schematic. A DC step near code 237 then sat 8 LSB from its ideal code, and the shaped toggling of the codes took the worst code error over the 8 LSB of the function row.

Fix: a 2.6 x 2.6 um unit (10.6 fF, 2.70 pF a side), the drivers of the three largest weights and the VREF decoupling grown by about 1.7 with it, and the residue capacitors grown to keep a, to 42.1 um after one trim on the extracted core. The header and core_alone benches load the core with the new DAC. The DAC's gain became 0.954 at typ and the worst code error 5.7 to 6.5 LSB on the extracted core (signoff run and signoff sim above).

## Sequencer power from the WORD filter

The first sequencer with WORD took 31,866 um2 of cells and 4,590 uW at typical, 160 MHz, in the flow, with activity from a simulation of the routed netlist over 256 conversions of random decisions (3,880 uW with every input toggling one cycle in ten). That is about 35 times the analog macro's power. About 97 % went to the flops' clock pins and the clock tree, and the filter's 175 flops load only about once a conversion.

Fix: the six running sums of the filter stay in place with a moving head pointer, and each sits behind a clock gate (a latch holding the enable while CLK is low, and an AND), as do the filter's counters, its product register, WORD, CODE and the mode registers outside a conversion. The decision registers sit behind a falling-edge gate whose enable comes from a rising-edge flop. The clock tree uses only sg13g2_buf_2 and sg13g2_buf_4. The flow then gave 1,540 uW and 28,510 um2 (seqflow in the .ci/run of commit fad3b02), and a lock-step simulation of the old and new RTL over 25,840 codes found no difference in any output. The kit's own clock gate, sg13g2_lgcp_1, is marked dont_use in its Liberty and was not used.

## DC steps at ss, -40 C with bcs passives

In the crossing run at ss, 1.08 V, -40 C with bcs passives (make crossings, extracted core, doc/crossings.md) every DC step held a period-2 pattern of plus and minus two codes, so each step mean sat 0.6 LSB under its code. The worst code error was 8.35 LSB against 8, and the model, which locks from a cleared residue, was 0.6 LSB from the transistors against 0.3. The three corners and the other three crossings held plus and minus one code. The probable cause was the error that the old restore left on the first conversion (design review, findings 17 and 26).

Fix: the new wake restore (next note). The same crossing then gave a worst code error of 5.35 LSB, step means on their codes, dc_transfer 0.003 LSB, model_agreement 0 and the midway step 0 (dcstep, signoff sim of crossings/passives.toml at ss_bcs, extracted core). cm_spread stayed at 8.0 mV, as at every corner.

## Wake restore

The old restore held SAMPLE and SHARE together for four cycles after the wake wait, to pull the residue nodes to the input's common mode, and then ran CLEAR while the top plates still held the input. At ss and -40 C the share switches could not follow an input near either end of the range, so the residue common mode ended 48 to 56 mV under the top plates'. The extraction couples each top plate to its residue node, so a CLEAR while the top plates hold the input leaves out the coupled charge that every later conversion carries, and the first kept conversion started with -1 to -1.8 LSB on its top plates on the extracted core.

Fix: a divider from VREF (kempas_cmref, eight 625 ohm rppd units a side, 100 uA while on) holds the node between the two clear switches at VREF/2 whenever the sequencer raises CMREF, which it does only during the wake. CLEAR is held high for the last 32 cycles of the 64-cycle wait, which sets both residue capacitors to the common mode with no differential charge. One conversion then runs and is discarded, with no SHARE. Its CLEAR finds the top plates near the common mode after its decisions, as every later CLEAR does. The first kept code comes 96 cycles after the clamp opens. The wake bench now wakes four times, onto inputs near -85, +85, -30 and +30 % of full scale (extracted core, signoff sim at each corner, nominal devices). Every wake settled from its first kept code, at 613.2 to 618.2 ns from release. The first kept conversion's top-plate residue was within 0.024, 0.097 and 0.144 LSB of the noiseless model's from a cleared residue at slow_cold, typ and fast_hot, and the residue common mode sat -4.1 to 1.5 mV and -2.7 to 0.5 mV from the top plates' at slow_cold and fast_hot (mean over the first kept conversion's decisions). At typ that figure was computed from the same run's record as -3.3 to 1.0 mV, after the bench had printed it at the first decision alone (-9.8 to -2.4 mV, which includes the step of the top plates' common mode after the MSB that every conversion has).

## Oxide voltage in the wake (open)

One run of a cold wake and the first kept conversions at ff, 1.32 V, -40 C (make oxide, benches/oxide.py, extracted core, nominal devices) gave the largest gate-to-end voltage of each boosted switch. The share switches stayed at 1.13 V and the low-side sampling switch at 1.21 V. The clear switches reached 1.67 V for 25 ns at the start of the wait's CLEAR, because their gate rises to REF plus about 0.9 VDDA (1.71 V) while the residue nodes and the middle node still sit near VSS after the cold start, and the divider needs about 25 ns to lift them. The high-side sampling switch reached 1.44 V for about 1.5 ns when tracking starts from top plates at the common mode with the input at 0.86 V. The middle node stayed between -0.04 and 0.78 V. We take the largest supply, 1.32 V, as the limit for sg13_lv, since no rating could be read from the kit's documents on this machine.

Fix so far: none. The clear switches could be driven without boost during the first part of the wait, until the divider has lifted the residue nodes, and the sampling switch's boost could be limited at the start of tracking. This stands in signoff/pending.

## Residue bench below the loop's own a

The residue bench gives a = 0.855 at typ on the extracted core, against about 0.96 from the converter's own records (design review, finding 26). Scratch decks built from the bench's own deck (typ, extracted core, no mismatch) found both trip points of decision 1 to 23 uV, and read the top-plate and residue-node differences 0.1 ns before CMPCLK rises. In the bench as it stands the top plates hold x within 0.2 % and the residue nodes hold 0.4935 of the stored error, so k matches the converter's 0.488 (dcstep record at typ), and the low a comes from the weight, w = 1.73.

| Trial | a | k | w |
|---|---|---|---|
| Bench as it stands | 0.855 | 0.494 | 1.730 |
| CMPCLK edge of 100 ps in place of 50 ps | 0.855 | 0.494 | 1.730 |
| VDDA through kempas_header | 0.854 | 0.494 | 1.728 |
| Residue nodes started 4.4 mV low, so their common mode meets the top plates' at the decision | 0.869 | 0.494 | 1.757 |
| Seven CMPCLK pulses at 160 MHz before the decision | 0.860 | 0.482 | 1.758 |
| Seven pulses, residue nodes started 16 mV low | 0.902 | 0.482 | 1.846 |
| Decision 8 after seven pulses with the bits of 0xAA moved at each falling edge | 0.860 | 0.482 | 1.757 |
| The same, residue nodes started 16 mV low | 0.918 | 0.482 | 1.880 |

The bench makes one decision from a comparator that has rested since the start of the run, and its residue nodes sit 2.2 mV above the top plates there. In the dcstep record at typ the decision that sets E(N) is the eighth of a row 6.25 ns apart, and the residue nodes sit within 0.5 mV of the top plates at the decisions from the fifth conversion of a step on (1 to 4.5 mV off in its first). Every pulse lifts the residue nodes' common mode more than the top plates', so seven pulses alone left the bench's residue nodes 8.4 mV high, and that cancelled the rise in w, which is probably why the earlier trial with seven pulses left a unchanged. With the earlier decisions in place and the common modes matched, a rose from 0.855 to 0.918. The remaining 0.05 to the sine record's 0.967 has not been found. The record also shows the extracted top-to-residue coupling (the residue difference follows 0.31 % of the top-plate difference over a conversion) and a code-dependent differential kick of up to 3.4 mV on the top plates as CMPCLK rises, which fades within 2 ns. Neither depends on R, so neither changes w.

The dcstep record cannot settle w on its own. Its DC steps hold period-2 idle patterns, so it has about ten distinct states, and the sign of its 264 decisions fits any w from 1.66 to 2.54 at typ and 1.38 to 2.44 at slow_cold. In an ideal loop model with the same steps, a ramp of 4 to 16 more conversions still left w open by 0.1 to 0.7 either way, because R only changes the code and the code only shows on which side of a threshold the input lay. The loop's w therefore still comes from a longer record, such as the 256-conversion sine record of finding 24.

While the bench's searches were narrowed to save time, two shorter timelines were tried at slow_cold (signoff sim, extracted core, no mismatch). Sampling E for 3 ns in place of 6 ns left a within 0.003 and saved no measurable time. Sampling x for 8 ns in place of 12 ns raised a from 0.808 to 0.894 at decision 1 and 0.904 at decision 8, so the top plates are still settling after 8 ns there, and some of that may remain at 12 ns, which would put the bench's a at slow_cold slightly high, not low. Both were left out.

Fix so far: the bench started its residue nodes at the top plates' common mode in the decision, found by a first run of the same deck, since the gates of the main pair join the top plates from VSS and lower it by 18 to 25 mV (Front end's third harmonic, below). Most of the rest of the gap was found later, in the bench's ideal bottom plates and in how it meets the common modes (Loop unstable at fast_hot, below).

## Front end's third harmonic

With the main pair's gates on the top plates, a -1 dBFS tone under a third of the band came out of the converter with a third harmonic near -56 dBc at fast_hot. The gates held a charge that depends on the input in a cubic way while the top plates tracked it, because the pairs' inversion and the first-stage tail, which floats during reset about a threshold above the lower gate, both follow the input. A static transfer deck (kempas/frontend.py, the front end converting DC inputs with their bits switched at once) gave a third harmonic of -61.5 dBc for a -1 dBFS sine at fast_hot on the extracted core, and -102.8 dBc on the schematic with the main pair's gates tied to a fixed 0.5 V in a scratch copy. The transistor sine record of the whole converter (benches/sine.py, 256 codes with 7 cycles, signoff sim of records/sine.toml) gave 58.15 dBc of in-band SFDR at fast_hot with nominal devices, a third harmonic of -58.15 dBc in the codes and -59.76 dBc in the reconstructed sample.

Three ways of keeping the gates off the tracking input were tried first, each in a scratch copy with the static deck (signoff sim, schematic with estimated wire loads).

1. The tail pulled to VSS while SAMPLE is high. The pairs then sit in depletion, whose capacitance bends more: -62 dBc at slow_cold, and at fast_hot the residues reached 1.7 LSB.
2. The gates joined to the top plates through 16 um NMOS switches with their gates at VDDA, and shorted to each other while tracking: -89.7 dBc at fast_hot and -88.2 dBc at typ, but -66.3 dBc at slow_cold. At 1.08 V and -40 C such a switch hardly conducts near 0.5 V, so the clock's kick held the gates 130 mV above the top plates and they lagged the DAC at the next decision.
3. Bootstrapped switches boosted from the gate side, with the gates discharged to VSS while tracking (kempas_core_boot with its REF on the gates): -68.3 dBc at fast_hot, because the boost capacitor's recharge pmos fed the floating gates whenever they sat near VSS, which bent the transfer by 1.3 mV at 0.95 V. At slow_cold the switch did not start from a floating bottom plate, and after a turn-off its drained boost capacitor dragged the gates below VSS and it came on again without its boost.

Fix: kempas_core_iso, a bootstrapped switch boosted from the gate side whose recharge device is split in two, whose bottom plate is held at the gates while its gate rises and clamped late, and whose pass device is shut before its gate is pulled down. The gates are discharged to VSS while SAMPLE is high and joined two slow stages after it falls. At 16 um the static deck gave -111.4, -112.2 and -93.9 dBc at typ, slow_cold and fast_hot (schematic).

The switch's size then set the loop's a. The clock's kick through the pair lifts the gates behind the switch's resistance, which weakens the main pair against the residue pair. At 4 um the residue bench's a rose from 0.87 to 0.97 at typ. At 16 um the sine records on the extracted core were unstable: the loop's own a was 1.034 at typ and 1.032 at fast_hot, the residues grew to 18 LSB and the in-band SFDR was 56.5 dBc, while the residue bench gave 0.883 and 0.903. A 48-code record at fast_hot gave a = 0.977 with the switch at 32 um in a hand-edited copy of the extracted netlist, and 0.974 at 64 um, where the residues stayed within 2.0 LSB. The switch is 64 um with a 30 um boost capacitor.

The residue bench read a low at 64 um (0.71 at slow_cold) because it started the residue capacitors at the sampled 0.5 V common mode. In the loop every SHARE leaves them at the top plates' common mode in the decisions, which lies 18 to 25 mV lower because the gates join the top plates from VSS, and at slow_cold the residue pair, 20 mV higher, lost enough current to read a 0.10 low. The bench now starts them there (a = 0.8155 at slow_cold, 0.9175 at fast_hot at decision 1).

On the drawn core the gates, discharged to VSS, took the tail down to VSS while tracking, and at slow_cold the coupling of its 1 V rise decided the first decision. The residue bench found trip points at the ends of its brackets in every sample. A weak pmos now holds the tail about a threshold above the lower gate. The top plates' common mode sits lower in every decision for the same reason, so the wake restore's divider taps under VREF/2. It takes 28 units of 58 (17.2 mV under), where 29 of 59 gave restore_cm of 2.7 to 15.6 mV at slow_cold and fast_hot with the 64 um switch (wake bench, signoff sim, extracted core); with 28 of 58 the .ci/run of commit 908238b gave -5.9 to 6.9 mV over the three corners.

No 256-code record of the present core has finished yet (signoff/pending), so the in-band SFDR on transistors after the change is not yet known.

## Loop unstable at fast_hot

With the residue capacitors at 42.1 um, a cold wake at fast_hot onto a held 0.2989 V differential, between the centres of codes 166 and 167, never settled: the codes ran 167, 166, 168, 165, 169 and on, one code further each conversion, and the eight codes after 1 us spread from 160 to 174, 6.5 LSB from their mean (wake_held bench, signoff sim, extracted core, nominal devices). The same wake held 166 and 167 in turn at typ and slow_cold. The wake and dcstep benches place their inputs on the loop's predicted locking points, where a held input gives one steady code, so none of the rows had shown it. The record's own fit gave k = 0.4955 and w = 2.18 (2.02 to 2.33), so a = 1.08, above 1, while the residue bench gave 0.918.

48-code sine records (sine_loop in records/sine.toml, signoff sim, extracted core, nominal devices) gave the loop's own a at each corner in two ways: as the bench prints it, from the signs of the decisions (k times the fitted w), and as the a that keeps E(N) + a E(N-1) in the narrowest window, computed from the same records' residues by a scratch script that is not in the repository. Neither estimate is sharp on 48 codes: on ideal-loop records of the same tone and length, whose residues spread over only 1.3 LSB, the window gave 0.927 for a loop of a = 0.7 and for one of 0.9, and found both only on 256 codes. At fast_hot, typ and slow_cold these were 1.058, 1.016 and 0.967 by the first and 0.982, 0.980 and 0.974 by the second, against 0.918, 0.908 and 0.812 from the residue bench at decision 1. The residue pair weighs about 2 in the loop, its width ratio, and the capacitors had been trimmed for a = 0.9 on a bench that read it as 1.65 to 1.86.

Cause: two faults of the residue bench, each tried in scratch runs of its own deck at decision 1 (extracted core, no mismatch).

1. Its DAC bottom plates were ideal sources. In the converter they hang on the drivers, whose outputs have time constants near 0.5 ns with their halves of the DAC, so the top plates yield to the comparator's kickback within the integration and the main pair loses more of its input than the residue pair does. With kempas_drivers in the deck, on VREF through 10 ohm as in the converter, a became 1.039, 1.036 and 0.909 at fast_hot, typ and slow_cold.
2. It started the residue nodes at the top plates' common mode at the decision. SHARE averages them with the top plates, so their common mode at the decision followed the start by only 0.48 to 0.50, and with the charge of the clear and share switches it sat about 6 mV above the top plates at slow_cold, where the pairs are near weak inversion and a moves by about 1.5 % a mV. Found from two runs, so that the two common modes meet at the decision (the loop's records have them within 0.4 to 1.4 mV from the third decision on), a became 1.017, 1.014 and 0.999.

Tried and not kept, in the same kind of runs: sampling x 20 ns longer (a within 0.002), stored errors of 0.5 and 1 LSB in place of 4 (within 0.003), and seven CMPCLK pulses with the bits of 0xAA switched before decision 8, which gave 0.902 at fast_hot with ideal bottom plates, 0.824 at slow_cold with the drivers and 1.016 with the drivers and the common modes met at decision 8, and tripled the bench's time.

Attempt 1, not kept: the residue bench with both changes, and residue capacitors of 48.9 um (from 42.1), for k near 0.43 (commit 0956951). At 48.7 um the bench gave a = 0.928 to 0.931 at fast_hot and 0.897 to 0.914 at slow_cold, and the held wake settled onto code 167 at fast_hot and onto 166 and 167 in turn at typ and slow_cold, 0 and 0.5 LSB from their means (signoff sim, extracted core, nominal devices). Sine records at 48.0 um (a hand-edited copy of the 42.1 um extraction) gave the window estimate 0.916 at fast_hot and 0.906 at slow_cold, and decision-sign fits that disagree with it (0.86, w from 1.75 to 2.17, at fast_hot, and 1.017 at slow_cold, where four decisions fit no single w). In the .ci/run of that commit the bench gave a = 0.916 to 0.943 at fast_hot and 0.908 to 0.941 at typ over eight mismatch samples, and 0.884 to 0.938 in seven samples at slow_cold. The eighth stopped with "timestep too small" in its clear check, and its decision-1 search for the negative stored error ended at the end of its bracket. Rerun by hand with a wider bracket, that sample gave a = 1.83 and an offset of 11.3 mV, and with the residue nodes started 18.9 mV under the common mode, where the former bench started them at nominal slow_cold, 0.83 and -16.6 mV. So at slow_cold, in that sample, a step of about 10 mV in the residue nodes' start more than doubled a. The comparator offsets moved as well, to -16.5 to 14.6 mV at typ, -18.7 to 23.2 mV at slow_cold (seven samples) and -19.3 to 13.9 mV at fast_hot, against -16 to 16 mV. Which common mode the loop has in that sample, and so whether its loop is stable there, is not known, so the change was taken back. The layout script also broke DRC (Metal2 or Metal3 spacing near the switches over the residue capacitors) or LVS (VDDA joined to control nets) at 48.0, 48.2, 48.5, 48.7, 51.0, 51.5 and 52.0 um, and passed at 48.9 and 49.0 um, with the schematic changed to match. On the 42.1 um core wake_held at slow_cold held within 1 LSB in all eight mismatch samples, sample 8 on codes 166 and 167 in turn and sample 4 on 166 and 168 (signoff sim), so no growing pattern showed there.

Those samples are not the devices of the residue bench's sample 8, though. ngspice draws each device's mismatch as it expands the netlist, in order, so one seed gives other devices in another deck, or on another drawing of the core. In a test deck with seed 8, one transistor placed ahead of another moved the second's drain current from 84.83 to 83.63 uA. A 48-code sine record at slow_cold in the converter deck's sample 8 on the 42.1 um core (the sine_loop bench run by hand with the header and netlist of the wake_held run of that sample) was then made. The loop's own fit in that record gave k = 0.484, w = 1.44 (1.15 to 1.72) and a = 0.695, against 0.967 with nominal devices. Its residue nodes sat 6.9 to 7.6 mV under the top plates at the first decision and 1.2 to 1.4 mV under at the eighth. At slow_cold both PMOS pairs run near weak inversion on one tail, so the tail's split between them, and with it w, should follow the difference between their common modes and threshold voltages nearly exponentially (a moved by about 1.5 % for each millivolt of start in the scratch runs above); that is the likely cause, not yet tested by a run of its own. In this one sample mismatch moved the loop's a at slow_cold by three times the spread between the corners, and the bench's a in a sample cannot be checked against a converter record of the sample with the same number. The next step was to find the loop's own a over the mismatch samples from the converter's own decks at fast_hot and slow_cold, and to make w depend less on the pairs' common modes.

Attempt 2, kept: attempt 1 again, the residue bench with the DAC's drivers and met common modes and residue capacitors of 48.9 um, with the bench's transients limited to steps of 50 ps in place of 100 ps. The a of 1.83 that had taken attempt 1 back was no reading of the circuit. In the residue bench's slow_cold sample 8 every run with a negative stored error stopped at 10.85 ns, in SHARE, with "timestep too small". The bisection took each stopped run for a decision of 0 and so walked to the end of its bracket, wherever the bracket lay. With steps of at most 50 ps those runs ran, and that sample gave a = 0.907 at decision 1 and 0.882 at decision 8 (signoff run of the circuits and benches of commit 4d447a5, before that commit). In slow_cold sample 1 the trips moved by at most 0.12 mV against 100 ps, and the deck took a third more CPU time (531 against 398 s, the two side by side). In the same run the bench gave a = 0.914 to 0.937 at typ, 0.882 to 0.932 at slow_cold and 0.920 to 0.939 at fast_hot over the eight samples (both decisions). 48-code sine records (sine_loop, signoff sim, nominal devices) gave the loop's own a as 0.913 at typ (w from 2.02 to 2.18), 0.861 at fast_hot (w from 1.76 to 2.20, so a from 0.77 to 0.96) and 1.016 at slow_cold (w from 2.40 to 2.51, so a from 0.99 to 1.04, and k = 0.4145 against 0.434 at the other two). At slow_cold that lies above 1, within the residue_a row's 1.02, where the bench reads 0.88 to 0.93; the loop's a and the bench's now disagree in both directions, by 0.07 at fast_hot and 0.11 at slow_cold, and 48 codes do not fit w sharply. wake_held held code 167 at fast_hot, 0 LSB from its mean, and codes 166 and 167 in turn at typ and slow_cold, 0.5 LSB (signoff sim). The comparator offsets read by the bench moved out, to -18.7 to 23.0 mV at slow_cold, -17.7 to 16.0 mV at typ and -20.5 to 14.1 mV at fast_hot, against -16 to 16 mV, as in attempt 1: with the residue nodes met to the top plates' common mode, the residue pair's own mismatch enters the threshold with its weight of about 2. On this core three decks at slow_cold stopped in the same run or in scratch runs, each fixed in the bench: the sine_loop record 89 ns after its release and the wake deck in a decision 1.1 us after its last release, both with "timestep too small" under the converter decks' steps of up to 1 ns (now 500 ps, with which both ran), and the model's front-end deck in mismatch sample 7, whose operating point KLU found singular at the common-mode divider's bottom end (its ends are now held for the operating point, which moved another sample's residues by at most 4 uV). After the change, 48-code sine records run by hand in mismatch sample 8 (the converter deck's own draw) gave the loop's own a as 0.741 at slow_cold (k = 0.415, w = 1.79 from 1.60 to 1.97), against 0.695 on 42.1 um, and 0.883 at fast_hot (w from 1.97 to 2.13). So the held wake is mended at every corner with nominal devices and the loop's a at fast_hot is under 1, but the residue coefficient row, judged on the loop's own a, is still missed in that slow_cold sample (signoff/pending, residue_a_loop). The .ci/run of commit 4d447a5 on a clean clone passed, with the bench's figures above and wake_held at 0.5, 0.5 and 0 LSB.

## CI past its time

The project's CI of commit be73487 did not finish within its 7200 s, and was stopped in the sign-off of signoff/kempas_core.toml. Cause: the wake_held bench added three runs of about 13 CPU minutes to a CI that had taken 1 h 59 min (commit 908238b), and signoff starts runs in the order of the rows, so wake_held's runs waited until dcstep and wake ended and then ran on their own. Fix: longer time steps where the figures did not move (converter decks up to 1 ns, since brought back to 500 ps on the 48.9 um core, where 1 ns stopped two decks at slow_cold (Loop unstable at fast_hot); the front-end deck up to 300 ps; core_alone up to 20 ps; each checked in a scratch run of its deck; README, Benches), and the wake_held row first among the own rows. Tried and not kept: the residue bench's steps of up to 200 ps in place of 100 ps, under which a trip at slow_cold ended at the end of its bracket, and KLU in place of the default solver, which made no difference since the device models take most of the time. The .ci/run of commit d7c2196 then took 1 h 41 min on a clean clone with 8 cores; the 2-core target is still open (signoff/pending, ci_cpu_time).
