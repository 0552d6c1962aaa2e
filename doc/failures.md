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

Fix: the limit of one ngspice run is 60 minutes, in the benches and in the configuration. CI took 42 minutes, which stays open (pending ci_time), together with the cost of the benches.

## Extracted core too slow at slow_cold (open)

The drawn core passes DRC and LVS, but on its extracted netlist it decides 0.05 mV past its threshold in 3.70 ns at slow_cold (core_alone bench with a 6 ns clock phase), against 2.76 ns for the schematic and the 3.125 ns phase. The extracted wiring, about 58 fF on the tail, 29 fF on each integration node and 6 fF on each latch output, adds about 1 ns. Most of it comes from oa and ob. The schematic's estimated wire loads were low. This is not mended yet. The levers are the tail, now at 8 um for the fast_hot offset, the latch load and the latch wiring.
