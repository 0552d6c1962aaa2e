# Comparator core layout

The comparator core kempas_core is drawn by one Magic script, `kempas_core.tcl`, from the IHP SG13G2 device generators. `make layout` runs it in batch Magic and writes `build/layout/kempas_core.gds`, together with `build/layout/kempas_core_lvs.sp`, the netlist that LVS compares it with. The cell is 76.5 x 57.0 um (4360.9 um2).

![kempas_core](../doc/kempas_core_layout.png)

## Floorplan

The two residue capacitors XCRP (left) and XCRN (right) fill the lower 37 um. Their bottom plates are joined across the gap between them and tied to VSS there. The comparator sits under them, mirror-symmetric about the centre line, with the capacitor plates above it as a VSS shield. From the bottom up it has these rows:

- The logic row holds the clock inverter (left of the centre), the SR latch input buffers, the two NAND2 gates and the output inverters.
- The latch has XM3 over XM5 in the left column and XM4 over XM6 in the right one, with the four resets outside the columns.
- The input pairs are three rows of eight units in one N-well on the tail: residue, main and residue pair, each row ABBABAAB with a dummy at either end. The pattern is common-centroid, and its mirror image swaps A and B, so a and b also see the same wiring. The third row is flipped.
- The tail device XMT is at the top, in its own VDDA well.

The four bootstrapped switches stand on the top edge of the capacitors, each over its own boost capacitor: the two halves of CLEAR (XCLP, XCLN) in the middle and the two SHARE switches (XSP, XSN) at the ends. Their terminals are joined on Metal4 along the top. The residue top plates leave the capacitors at the bottom edge, on TopMetal1 tabs, and reach the switches on Metal3 through the gaps beside the CLEAR switches, where the supply straps also run.

The clock ckb leaves the clock inverter under the logic row and runs up on Metal4 outside the latch columns. We keep it off the centre line because 0.02 fF more coupling from ckb to oa than to ob moved the threshold by 1.5 mV. The two cross-couplings (oa and ob in the latch, qn and qp in the SR latch) swap tracks at the centre line for the same reason.

## Ports

| Port | Layer | Label at (um) |
|---|---|---|
| VDDA | Metal4 | (22.92, 0.3), strap |
| VSS | Metal4 | (-22.32, 0.3), strap |
| CMPCLK | Metal3 | (-10.6, 0.3) |
| OUTP, OUTN | Metal3 | (-+8.305, 0.3) |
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

Every device size sits at the top of the script and must equal circuits/kempas_core.sp. LVS names any device that differs. The rows, switches and capacitors move with their sizes, but a much larger change may need new spacings. XMXS, XMXT and XMBB share one diffusion, so they take one size.

The residue capacitors are 35.8 um a side, beyond the 30 um that Magic's generator allows. The script lifts its bound to 75 um, the side of the kit's largest MIM (MIM.g, 5625 um2). Via4 is kept 0.81 um from every MIM, as Magic's MIM.i rule asks, so the bottom plates are met on tabs or in the gap.

## Results

The checks below come from `signoff run signoff/kempas_core.toml` in the clean-clone CI run named in the top-level README. The decision times at typ and fast_hot come from the same run. The thresholds, the hysteresis and the 3.70 ns at slow_cold come from `signoff sim` runs of core_alone made while the layout was drawn. All of them are on the extracted netlist.

| Check | Result |
|---|---|
| DRC (KLayout, kit deck) | no violation |
| LVS | 149 devices and 9 ports match |
| Extracted wiring | 403 fF in all, tail 58 fF, a and b 29 fF each, oa and ob 5.7 fF each |

The row core_decision runs benches/core_alone.sp on the extracted core, with one DAC side of cap_cmim on each input. The bench first finds the comparator's threshold by bisection, after a large decision of either sign, and then times a decision 0.05 mV past it.

| Corner | Decision time | Threshold after a decision for N | Hysteresis |
|---|---|---|---|
| typ | 1.49 ns | 313 uV | 211 uV |
| slow_cold | none within the 3.125 ns phase | 21 uV | 176 uV |
| fast_hot | 0.95 ns | 647 uV | 240 uV |

At slow_cold the extracted core needs 3.70 ns (timed with a 6 ns clock phase), while the schematic alone decides in 2.68 ns. Of the 1 ns that the wiring adds, about 0.7 ns comes from the wiring on oa and ob.
