# Comparator core layout

The comparator core kempas_core is drawn by one Magic script, `kempas_core.tcl`, from the IHP SG13G2 device generators. `make layout` runs it in batch Magic and writes `build/layout/kempas_core.gds`, together with `build/layout/kempas_core_lvs.sp`, the netlist that LVS compares it with. The cell is 88.0 x 63.3 um (5572.2 um2).

![kempas_core](../doc/kempas_core_layout.png)

The picture shows the drawn layout, taken from the same GDS that the signoff run under Results extracted and checked.

## Floorplan

The two residue capacitors XCRP (left) and XCRN (right) fill the lower 46.0 um. Their bottom plates are joined across the gap between them and tied to VSS there. The comparator sits under them, mirror-symmetric about the centre line, with the capacitor plates above it as a VSS shield. The left half carries a, oa, oab, qn and OUTN, and the right half their mirror images. From the bottom up it has these rows:

- The logic row holds the clock inverter (left of the centre) and, from the centre outward on each side, one NOR2 of the SR latch, the buffer (XBA, XBB) and the output inverter (XON, XOP).
- The latch row has the second-stage tail XMT2 on the centre line. Above it, XM5 and XM6 are drawn as one four-finger nmos and XM3 and XM4 as one four-finger pmos, each pair sharing its middle source strip. The latch inputs XMIA and XMIB stand beside the pmos, and the first-stage resets XMRA and XMRB below them. The inputs are wider than the pmos fingers and hang down from its top edge into the channel between the gate rows, so that the row is no taller than the pmos needs.
- The input pairs are three rows of eight units in one N-well on the tail: residue, main and residue pair, each row ABBABAAB with a dummy at either end. The pattern is common-centroid, and its mirror image swaps A and B, so a and b also see the same wiring. The third row is flipped. Each unit drains to a or b on its middle strip, with the tail on the two outer strips, and the a and b tracks end at the outermost drain of their own net.
- The tail device XMT is at the top, in its own VDDA well.

The four bootstrapped switches stand on the top edge of the capacitors, each over its own boost capacitor: the two halves of CLEAR (XCLP, XCLN) in the middle and the two SHARE switches (XSP, XSN) at the ends. Their terminals are joined on Metal4 along the top. The residue top plates leave the capacitors at the bottom edge, on TopMetal1 tabs, and reach the switches on Metal3 through the gaps beside the CLEAR switches, where the supply straps also run.

The boost reference REF of the four switches sits in the two outer corners under the residue capacitors, where the latch row's VSS and VDDA rails are run out to it. Each corner holds one half of the decoupling device XMRC, two 16 um fingers with their gate contacts on top, and under it a diode-connected 1 / 4 um nmos, XMRU on the left and XMRL on the right. REF leaves the gate row of XMRC and the inner strip of the nmos on an M3 column, which rises through the SHARE switch between its delay chain and its bottom-plate via. Above the switches' VSS rail it meets an M4 line that runs over all four switches and drops on M3 to the drain of XMBI in each. Mirror-image columns feed the line at both ends, so the SHARE pair and the CLEAR pair see mirror-image wiring. The 5 uA of the divider flows along the line from left to right, which puts about 0.1 mV between its ends.

XMT2 is drawn as two 1 um fingers with lt on the outer strips, so that it is symmetric about the centre line. LVS merges the two fingers into the schematic's single 2 um device, but the extracted netlist keeps them as two. XMRC is drawn as four 16 um fingers against the schematic's eight 8 um ones, and LVS compares only its total width and length.

## Fast nodes

The complementary nodes never run side by side. In the latch, oa crosses to the gates of XM4 and XM6 on Metal1 just above the nmos gate contacts, and ob crosses to XM3 and XM5 just below the pmos ones, each at right angles to the other's drain line on Metal2. In the SR latch, qn crosses the centre at the height of the NOR2 nmos and qp at the height of its pmos, about 1.6 um apart. CMPCLK reaches XMT2 along the bottom edge and then straight up the centre line on Metal4.

The clock ckb leaves the clock inverter under the logic row and runs up on Metal4 at 7 um either side of the centre line, outside the latch. The two columns meet on an M4 line just under the gate row of XMT, and each column is the mirror image of the other. We keep ckb off the centre line because, in the single-stage comparator before this one, 0.02 fF more coupling from ckb to oa than to ob moved the threshold by 1.5 mV.

## Ports

| Port | Layer | Label at (um) |
|---|---|---|
| VDDA | Metal4 | (22.92, 0.3), strap |
| VSS | Metal4 | (-22.32, 0.3), strap |
| CMPCLK | Metal3 | (-10.6, 0.3) |
| OUTN, OUTP | Metal3 | (-+5.855, 0.3) |
| TOPP, TOPN | Metal4 | (-+46.5, 54.0) |
| SHARE | Metal4 | (0, 53.5) |
| CLEAR | Metal4 | (0, 54.0) |

RESP, RESN, middle, REF, oa and ob are labelled too, so that benches can probe them in the extracted netlist. REF is labelled on its M4 line at (0, 56.2).

## Building and checking

    make layout
    signoff run signoff/kempas_core.toml

The picture above is drawn from the GDS that the run in Results checked, with

    $PYTHON_EXE layout/plot_layout.py build/layout/kempas_core.gds doc/kempas_core_layout.png \
        --width 900 --hide 125,129 --outline 36,67,126,134

Every device size sits at the top of the script and must equal circuits/kempas_core.sp. LVS names any device that differs. The third number of size(ref_decap) is the count of drawn fingers, not the schematic's ng, and must be even, because half of them go in each corner. The rows, switches and capacitors move with their sizes, but a much larger change may need new spacings. XMXS, XMXT and XMBB share one diffusion, so they take one size. The cross pairs XM3 to XM6 must share one length, because their drain lines run straight from the nmos to the pmos strips.

The REF column passes through the SHARE switch on the M3 track that `boot_cell` returns, so a change inside the switch must keep that track free from its bottom to its top.

The switches stand on the top edge of the residue capacitors, so they move with the capacitor side, while the comparator under them keeps its own height. At 42.1 um the VDDA rail of the tail device ends about 6.7 um below the VSS rail of the switches. The script stops with an error when less than 0.4 um is left there, which happens for a side under 35.8 um.

The residue capacitors are 42.1 um a side, beyond the 30 um that Magic's generator allows. Their side is the single number size(residue_cap), and a trim of up to 2 um either way needs no other edit. The layout was also built at 42.8, 44.8 and 46.8 um, with the schematic changed to match in a scratch copy, and both passed DRC and LVS. The script lifts its bound to 75 um, the side of the kit's largest MIM (MIM.g, 5625 um2). Via4 is kept 0.81 um from every MIM, as Magic's MIM.i rule asks, so the bottom plates are met on tabs or in the gap.

## Results

The checks and the figures below come from two whole runs of `signoff run signoff/kempas_core.toml` (signoff 1.6c), both ending SIGNOFF PASS, and every simulation in them uses the extracted netlist. All figures are from the run of the present layout, with 42.1 um residue capacitors.

| Check | Result |
|---|---|
| DRC (KLayout, kit deck) | no violation |
| LVS | 153 devices and 9 ports match |
| Planted fault (tests/faults/core_layout_short_tracks.patch) | caught by LVS, and by DRC (M2.d) when built alone |
| Extracted wiring | 467 fF in all, RESP and RESN 70 fF each, TOPP and TOPN 32 fF each, tail 53 fF, a and b 19 fF each, oa and ob 6.9 fF each, qp and qn 3.0 fF each, lt 2.3 fF, ckb 18 fF, REF 58 fF |

The wiring figures are the sums of the Cw elements on each net in build/signoff/kempas_core/netlists/kempas_core.spice. The largest couplings on the fast nodes are these:

| Nets | Coupling |
|---|---|
| a to tail (b to tail) | 7.7 fF |
| a to RESP (b to RESN) | 4.9 fF |
| TOPP to RESP (TOPN to RESN) | 9.7 fF (10.1 fF) |
| a to b | 0.54 fF |
| oa to ob | 1.6 fF |
| qp to qn | 0.44 fF |

The row core_decision runs benches/core_alone.sp on the extracted core, with one DAC side of cap_cmim on each input. The bench first finds the comparator's threshold by bisection within -+3 mV, after a large decision of either sign, and then times a decision 0.05 mV past it. It holds SHARE and CLEAR low, so REF is only a quiet node here.

| Corner | Decision time | Threshold after a decision for N | Hysteresis |
|---|---|---|---|
| typ | 0.99 ns | -489 uV | 240 uV |
| slow_cold | 1.84 ns | -372 uV | 182 uV |
| fast_hot | 0.69 ns | -694 uV | 439 uV |
