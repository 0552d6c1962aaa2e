# Comparator core layout

The comparator core kempas_core is drawn by one Magic script, `kempas_core.tcl`, from the IHP SG13G2 device generators. `make layout` runs it in batch Magic and writes `build/layout/kempas_core.gds`, together with `build/layout/kempas_core_lvs.sp`, the netlist that LVS compares it with. The cell is 76.5 x 57.0 um (4360.9 um2).

![kempas_core](../doc/kempas_core_layout.png)

## Floorplan

The two residue capacitors XCRP (left) and XCRN (right) fill the lower 37 um. Their bottom plates are joined across the gap between them and tied to VSS there. The comparator sits under them, mirror-symmetric about the centre line, with the capacitor plates above it as a VSS shield. The left half carries a, oa, oab, qn and OUTN, and the right half their mirror images. From the bottom up it has these rows:

- The logic row holds the clock inverter (left of the centre) and, from the centre outward on each side, one NOR2 of the SR latch, the buffer (XBA, XBB) and the output inverter (XON, XOP).
- The latch row has the second-stage tail XMT2 on the centre line. Above it, XM5 and XM6 are drawn as one four-finger nmos and XM3 and XM4 as one four-finger pmos, each pair sharing its middle source strip. The latch inputs XMIA and XMIB stand beside the pmos, and the first-stage resets XMRA and XMRB below them. The inputs are wider than the pmos fingers and hang down from its top edge into the channel between the gate rows, so that the row is no taller than the pmos needs.
- The input pairs are three rows of eight units in one N-well on the tail: residue, main and residue pair, each row ABBABAAB with a dummy at either end. The pattern is common-centroid, and its mirror image swaps A and B, so a and b also see the same wiring. The third row is flipped. Each unit drains to a or b on its middle strip, with the tail on the two outer strips, and the a and b tracks end at the outermost drain of their own net.
- The tail device XMT is at the top, in its own VDDA well.

The four bootstrapped switches stand on the top edge of the capacitors, each over its own boost capacitor: the two halves of CLEAR (XCLP, XCLN) in the middle and the two SHARE switches (XSP, XSN) at the ends. Their terminals are joined on Metal4 along the top. The residue top plates leave the capacitors at the bottom edge, on TopMetal1 tabs, and reach the switches on Metal3 through the gaps beside the CLEAR switches, where the supply straps also run.

XMT2 is drawn as two 1 um fingers with lt on the outer strips, so that it is symmetric about the centre line. LVS merges the two fingers into the schematic's single 2 um device, but the extracted netlist keeps them as two.

## Fast nodes

The complementary nodes never run side by side. In the latch, oa crosses to the gates of XM4 and XM6 on Metal1 just above the nmos gate contacts, and ob crosses to XM3 and XM5 just below the pmos ones, each at right angles to the other's drain line on Metal2. In the SR latch, qn crosses the centre at the height of the NOR2 nmos and qp at the height of its pmos, about 1.6 um apart. CMPCLK reaches XMT2 along the bottom edge and then straight up the centre line on Metal4.

The clock ckb leaves the clock inverter under the logic row and runs up on Metal4 at 7 um either side of the centre line, outside the latch. The left column carries it to the tail, and the right column is its mirror image. We keep ckb off the centre line because, in the single-stage comparator before this one, 0.02 fF more coupling from ckb to oa than to ob moved the threshold by 1.5 mV.

## Ports

| Port | Layer | Label at (um) |
|---|---|---|
| VDDA | Metal4 | (22.92, 0.3), strap |
| VSS | Metal4 | (-22.32, 0.3), strap |
| CMPCLK | Metal3 | (-10.6, 0.3) |
| OUTN, OUTP | Metal3 | (-+5.855, 0.3) |
| TOPP, TOPN | Metal4 | (-+38.04, 45.0) |
| SHARE | Metal4 | (0, 44.5) |
| CLEAR | Metal4 | (0, 45.0) |

RESP, RESN, middle, oa and ob are labelled too, so that benches can probe them in the extracted netlist.

## Building and checking

    make layout
    signoff run signoff/kempas_core.toml

The picture above is made with

    $PYTHON_EXE layout/plot_layout.py build/layout/kempas_core.gds doc/kempas_core_layout.png \
        --width 900 --hide 125,129 --outline 36,67,126,134

Every device size sits at the top of the script and must equal circuits/kempas_core.sp. LVS names any device that differs. The rows, switches and capacitors move with their sizes, but a much larger change may need new spacings. XMXS, XMXT and XMBB share one diffusion, so they take one size. The cross pairs XM3 to XM6 must share one length, because their drain lines run straight from the nmos to the pmos strips.

The comparator has little height to spare. The VDDA rail of the tail device ends 0.41 um below the VSS rail of the switches, so a latch row that grows by more than 0.23 um makes the whole cell taller.

The residue capacitors are 35.8 um a side, beyond the 30 um that Magic's generator allows. The script lifts its bound to 75 um, the side of the kit's largest MIM (MIM.g, 5625 um2). Via4 is kept 0.81 um from every MIM, as Magic's MIM.i rule asks, so the bottom plates are met on tabs or in the gap.

## Results

The checks and the decision figures below come from the whole `signoff run signoff/kempas_core.toml`, as .ci/run runs it on a clean clone with this commit's files; it ends SIGNOFF PASS. The simulations use the extracted netlist. The converter benches in signoff/kempas.toml still simulate the schematic of the core with estimated wire loads (see the README).

| Check | Result |
|---|---|
| DRC (KLayout, kit deck) | no violation |
| LVS | 150 devices and 9 ports match |
| Planted fault (tests/faults/core_layout_short_tracks.patch) | caught by LVS |
| Extracted wiring | 397 fF in all, tail 54 fF, a and b 19 fF each, oa and ob 6.9 fF each, qp and qn 3.0 fF each, lt 2.3 fF |

The wiring figures are the sums of the Cw elements on each net in build/extracted/kempas_core.spice. The largest couplings on the fast nodes are these:

| Nets | Coupling |
|---|---|
| a to tail (b to tail) | 7.7 fF |
| a to RESP (b to RESN) | 4.9 fF |
| a to b | 0.54 fF |
| oa to ob | 1.6 fF |
| qp to qn | 0.44 fF |

The row core_decision runs benches/core_alone.sp on the extracted core, with one DAC side of cap_cmim on each input. The bench first finds the comparator's threshold by bisection, after a large decision of either sign, and then times a decision 0.05 mV past it.

| Corner | Decision time | Threshold after a decision for N | Hysteresis |
|---|---|---|---|
| typ | 1.00 ns | -507 uV | 240 uV |
| slow_cold | 1.84 ns | -384 uV | 182 uV |
| fast_hot | 0.69 ns | -724 uV | 439 uV |
