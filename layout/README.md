# Comparator core layout

The comparator core kempas_core is drawn by one Magic script, `kempas_core.tcl`, from the IHP SG13G2 device generators. `make layout` runs it in batch Magic and writes `build/layout/kempas_core.gds`, together with `build/layout/kempas_core_lvs.sp`, the netlist that LVS compares it with. The cell is 88.0 x 95.6 um (8415 um2). The two isolation switches and their boost capacitors take its upper 34.7 um.

![kempas_core](../doc/kempas_core_layout.png)

The picture shows the drawn layout, taken from the same GDS that the signoff run under Results extracted and checked.

## Floorplan

The two residue capacitors XCRP (left) and XCRN (right) fill the lower 46.0 um. Their bottom plates are joined across the gap between them and tied to VSS there. The comparator sits under them, mirror-symmetric about the centre line, with the capacitor plates above it as a VSS shield. The left half carries a, oa, oab, qn and OUTN, and the right half their mirror images. From the bottom up it has these rows:

- The logic row holds the clock inverter (left of the centre) and, from the centre outward on each side, one NOR2 of the SR latch, the buffer (XBA, XBB) and the output inverter (XON, XOP).
- The latch row has the second-stage tail XMT2 on the centre line. Above it, XM5 and XM6 are drawn as one four-finger nmos and XM3 and XM4 as one four-finger pmos, each pair sharing its middle source strip. The latch inputs XMIA and XMIB stand beside the pmos, and the first-stage resets XMRA and XMRB below them. The inputs are wider than the pmos fingers and hang down from its top edge into the channel between the gate rows, so that the row is no taller than the pmos needs.
- The input pairs are three rows of eight units in one N-well on the tail: residue, main and residue pair, each row ABBABAAB with a dummy at either end. The pattern is common-centroid, and its mirror image swaps A and B, so a and b also see the same wiring. The third row is flipped. Each unit drains to a or b on its middle strip, with the tail on the two outer strips, and the a and b tracks end at the outermost drain of their own net.
- The tail device XMT is at the top, in its own VDDA well. The tail keeper XKEEP lies over XMT's VDDA rail in the same well, on the centre line.

The four bootstrapped switches stand on the top edge of the capacitors, each over its own boost capacitor: the two halves of CLEAR (XCLP, XCLN) in the middle and the two SHARE switches (XSP, XSN) at the ends. Their terminals are joined on Metal4 along the top. The residue top plates leave the capacitors at the bottom edge, on TopMetal1 tabs, and reach the switches on Metal3 through the gaps beside the CLEAR switches, where the supply straps also run.

Two isolation switches, XSGP on the left and XSGN on the right, join the main pair's gates GP and GN to TOPP and TOPN for the decisions. Each switch is 64 um wide, drawn as 32 fingers of 2 um, and has a 30 um boost capacitor. They stand above the switch row, each from 10.35 um off the centre line out to the edge of the residue capacitors at 43.9 um, and are mirrored so that their terminals face the centre. Their lower VSS rail is at 58.7 um, 18.3 um above the switch row, which puts their boost capacitors 1.1 um above those of the CLEAR switches. The VSS and VDDA straps continue on M3 up the gaps to the isolation switches' lower rails.

`boot_cell` draws the isolation switch as `kempas_core_iso`, with the schematic's differences. XMBI's source goes to B, and the added XMBS joins B to the bottom plate while track is high. XMXT is gated by track too, and with go unused the chain ends at hold. XMBB lets the bottom plate go to VSS through XMBE, which is gated by enb and drawn as a fourth finger on the diffusion that XMXS, XMXT and XMBB share. XMBS stands beside it, in the place of the REF track. The recharge pmos is split into XMCA and XMCH, XMXR is added, and XMGP1 is gated by delay1. XMCA and XMCH are 2 um each, drawn as two 1 um fingers with recharge on the middle strip, and XMCA sits on the logic row under XMCH. The chain from delay1 on is therefore 1.8 um further right than in the other switches. This also keeps the recharge strips 0.5 um clear of the track where GP and GN run through, because recharge swings at every turn-off. The SHARE and CLEAR cells are unchanged.

The gate control has a row of its own between the isolation switches, on their lower rails (VSS at 58.7 um, VDDA at 62.7 um). From left to right it holds XGB, XGE, XGD3, XGD2, XGD1 and XGC, so that the slow chain runs from the centre towards XGE. SAMPLE comes down the centre line on M3 from the top edge, between the two boost capacitors, to the point where XGD1 and input A of XGC face each other, and reaches XGB on M4. connect runs on M4 at 61.1 um to EN of both switches, and discharge rises on M3 to an M2 line at 73.4 um that feeds XDGP and XDGN. These two stand at the top of the GP and GN columns, on the isolation switches' upper VSS rail.

The boost reference REF of the four switches sits in the two outer corners under the residue capacitors, where the latch row's VSS and VDDA rails are run out to it. Each corner holds one half of the decoupling device XMRC, two 16 um fingers with their gate contacts on top, and under it a diode-connected 1 / 4 um nmos, XMRU on the left and XMRL on the right. REF leaves the gate row of XMRC and the inner strip of the nmos on an M3 column, which rises through the SHARE switch between its delay chain and its bottom-plate via. Above the switches' VSS rail it meets an M4 line that runs over all four switches and drops on M3 to the drain of XMBI in each. Mirror-image columns feed the line at both ends, so the SHARE pair and the CLEAR pair see mirror-image wiring. The 5 uA of the divider flows along the line from left to right, which puts about 0.1 mV between its ends.

XMT2 is drawn as two 1 um fingers with lt on the outer strips, so that it is symmetric about the centre line. LVS merges the two fingers into the schematic's single 2 um device, but the extracted netlist keeps them as two. XMRC is drawn as four 16 um fingers against the schematic's eight 8 um ones, and LVS compares only its total width and length.

XKEEP is a single 8 um finger, so its strips stand 4.22 um either side of the centre line. Like the clock inverter it cannot be its own mirror image, because one strip is VDDA and the other tail. The left strip drops on M1 to the VDDA rail. The right strip takes tail on M2 from the end of XMT's drain line, 3.2 um across and 1.4 um up, so the keeper's tail wiring stays over the tail device, well away from ckb, a and b, and adds 0.6 fF to tail. The gate is contacted in the middle and rises on M4 along the centre line to the VSS tie of the capacitor bottom plates, 4.9 um higher.

## Fast nodes

The complementary nodes never run side by side. In the latch, oa crosses to the gates of XM4 and XM6 on Metal1 just above the nmos gate contacts, and ob crosses to XM3 and XM5 just below the pmos ones, each at right angles to the other's drain line on Metal2. In the SR latch, qn crosses the centre at the height of the NOR2 nmos and qp at the height of its pmos, about 1.6 um apart. CMPCLK reaches XMT2 along the bottom edge and then straight up the centre line on Metal4.

GP and GN run up the main pair's gate columns at -+17.23 um and out along the bottom of the switch row, 1.3 um under it. They rise on M3 at -+24.92 um through the gap, 4 um from the residue columns, and turn inward at 56.1 um, between the REF line and the isolation switch, to -+14.35 um. There they rise on M3 through the isolation switch to its B terminal. The inward run passes under the CLEAR capacitor, whose bottom plate moves whenever CLEAR switches, so it is drawn on M2. It couples 0.37 fF to that plate there, about half of what it would on M4. TOPP and TOPN reach A of the SHARE switch along the M4 line from their pins, and continue up the outer edge on M4 and in at 69.6 um to A of the isolation switch.

The clock ckb leaves the clock inverter under the logic row and runs up on Metal4 at 7 um either side of the centre line, outside the latch. The two columns meet on an M4 line just under the gate row of XMT, and each column is the mirror image of the other. We keep ckb off the centre line because, in the single-stage comparator before this one, 0.02 fF more coupling from ckb to oa than to ob moved the threshold by 1.5 mV.

## Ports

| Port | Layer | Label at (um) |
|---|---|---|
| VDDA | Metal4 | (22.92, 0.3), strap |
| VSS | Metal4 | (-22.32, 0.3), strap |
| CMPCLK | Metal3 | (-10.6, 0.3) |
| OUTN, OUTP | Metal3 | (-+5.855, 0.3) |
| SHARE | Metal4 | (0, 50.8) |
| CLEAR | Metal4 | (0, 51.3) |
| MIDDLE | Metal4 | (0, 51.8) |
| TOPP, TOPN | Metal4 | (-+43.8, 51.3) |
| SAMPLE | Metal3 | (0, 93.3), top edge |

RESP, RESN, GP, GN, REF, oa and ob are labelled too, so that benches can probe them in the extracted netlist (for example v(xc.gp)). GP and GN are labelled on M3 where they leave the pair array, at (-+17.23, 25.14), and REF on its M4 line at (0, 53.5).

## Building and checking

    make layout
    signoff run signoff/kempas_core.toml

The picture above is drawn from the GDS that the run in Results checked, with

    $PYTHON_EXE layout/plot_layout.py build/layout/kempas_core.gds doc/kempas_core_layout.png \
        --width 900 --hide 125,129 --outline 36,67,126,134

Every device size sits at the top of the script and must equal circuits/kempas_core.sp. LVS names any device that differs. boot(iso) holds the defaults of kempas_core_iso (w, ng and cboost). The third number of size(ref_decap) is the count of drawn fingers, not the schematic's ng, and must be even, because half of them go in each corner. The rows, switches and capacitors move with their sizes, but a much larger change may need new spacings. XMXS, XMXT and XMBB (and XMBE in the isolation switches) share one diffusion, so they take one size. boot(iso_charge) is XMCH of kempas_core_iso, 2 um against 1 um in the other switches. It and boot(recharge) are drawn as two fingers each, which LVS merges. The cross pairs XM3 to XM6 must share one length, because their drain lines run straight from the nmos to the pmos strips. The keeper's strips and wiring follow size(keeper). It was also built at lengths of 2, 4 and 12 um, with the schematic changed to match, and passed DRC and LVS. Its gate contact covers only the middle fifth of the gate (polycov 20), because the generator's full-length row comes 0.145 um from the contact ends of a 0.15 um wide device (M1.b).

The REF column passes through the SHARE switch on the M3 track that `boot_cell` returns, so a change inside the switch must keep that track free from its bottom to its top. In the same way GP and GN pass through the isolation switch at x = 4.0 um of its frame, the track of B, which must stay free below y = 10.2 um.

The switches stand on the top edge of the residue capacitors, so they move with the capacitor side, while the comparator under them keeps its own height. The gate via stack of the tail keeper ends below the VSS rail of the switches, and the script stops with an error when less than 0.4 um is left there. The isolation switches stand 1.1 um above the larger of the CLEAR and SHARE capacitors, and their outer ends follow the edge of the residue capacitors. The gate control row between them needs the switches to keep 10.3 um from the centre line, and the script stops with an error when they come closer. With 30 um boost capacitors this happens for a residue side under 42.05 um, so the residue capacitors cannot shrink without a new floorplan. Not every larger side works either. With the schematic changed to match, the layout passed DRC and LVS at 42.1, 44.1, 48.9 and 49.0 um. At 48.0, 48.2, 48.7, 51.0 and 51.5 um Metal2 or Metal3 came 0.21 um or less from a neighbour (M2.b, M3.b) near x = 22.4 to 23.1 um either side of the centre line, 65 to 71 um up, and at 48.5 and 52.0 um LVS found VDDA joined to the clock inverter's output and to the SHARE switches' control nets. The cause in the script has not been found, so a new side must be checked by DRC and LVS.

The residue capacitors are 48.9 um a side, beyond the 30 um that Magic's generator allows. Their side is the single number size(residue_cap). The script lifts its bound to 75 um, the side of the kit's largest MIM (MIM.g, 5625 um2). Via4 is kept 0.81 um from every MIM, as Magic's MIM.i rule asks, so the bottom plates are met on tabs or in the gap.

## Results

The checks and the figures below come from the `signoff run signoff/kempas_core.toml` (signoff 1.6c) in the .ci/run of commit 4d447a5 on a clean clone, on the present layout and schematic, with 48.9 um residue capacitors and 64 um isolation switches (101.6 x 102.4 um, 10,406 um2). It ended SIGNOFF PASS, and every simulation in it uses the extracted netlist.

| Check | Result |
|---|---|
| DRC (KLayout, kit deck) | no violation |
| LVS | 224 devices and 11 ports match |
| Planted fault (tests/faults/core_layout_short_tracks.patch) | caught by LVS, and by DRC (M2.d) when built alone |
| Extracted wiring | 669 fF in all, RESP 70.8 fF and RESN 71.3 fF, GP 42.3 fF, GN 43.1 fF, TOPP and TOPN 26.8 fF each, connect 8.8 fF, tail 54 fF, a and b 19 fF each, oa and ob 6.9 fF each, qp 3.0 fF, qn 3.1 fF, lt 2.3 fF, ckb 18 fF, REF 60 fF, boost 13.2 fF and bottom 25.8 fF in each isolation switch |

The wiring figures are the sums of the Cw elements on each net in build/signoff/kempas_core/netlists/kempas_core.spice. The largest couplings on the fast nodes are these:

| Nets | Coupling |
|---|---|
| GP to TOPP (GN to TOPN) | 13.6 fF |
| a to tail (b to tail) | 7.7 fF |
| a to RESP (b to RESN) | 4.9 fF |
| GP to GN | 4.6 fF |
| GP to RESP (GN to RESN) | 4.2 fF (4.6 fF) |
| RESP to RESN | 16.0 fF |
| a to GP (b to GN) | 2.4 fF |
| TOPP to RESP (TOPN to RESN) | 1.7 fF |
| a to b | 0.54 fF |
| oa to ob | 1.6 fF |
| qp to qn | 0.44 fF |

Of the coupling between GP and TOPP, 13.1 fF lies inside the isolation switch, whose A and B strips alternate over its 32 fingers. It makes up half of the wiring on TOPP. GN carries 0.8 fF more wiring than GP. The routes outside the pair array are exact mirror images, so all of it comes from the array, where GN also couples 0.4 fF more to RESN than GP does to RESP.

The row core_decision runs benches/core_alone.sp on the extracted core, with one DAC side of cap_cmim on each input. The bench first finds the comparator's threshold by bisection within -+3 mV, after a large decision of either sign, and then times a decision 0.05 mV past it. SAMPLE falls at 0.1 ns, so the main pair's gates are joined to the top plates for every decision. The bench holds SHARE and CLEAR low, so REF is only a quiet node here.

| Corner | Decision time | Threshold after a decision for N | Hysteresis |
|---|---|---|---|
| typ | 1.00 ns | -319 uV | 64 uV |
| slow_cold | 1.85 ns | -226 uV | 41 uV |
| fast_hot | 0.69 ns | -501 uV | 229 uV |
