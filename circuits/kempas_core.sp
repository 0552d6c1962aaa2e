* kempas_core: double-tail comparator with residue pair, SR latch, residue share and clear
* Drawn in layout/kempas_core.tcl. The converter benches simulate its extraction.

.subckt kempas_core_inv VDD VSS A Y
XN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
.ends

.subckt kempas_core_nor2 VDD VSS A B Y
XNA Y A VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XNB Y B VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPA m A VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XPB Y B m VDD sg13_lv_pmos w=1.2u l=0.13u
.ends

* bootstrapped NMOS switch between A and B, boosted from REF
* Both ends sit near the 0.5 V common mode, so the gate only has to climb one
* VDDA above it. The pass device is strong, since the switch gets half a
* clock cycle and its gate must be up within about 0.3 ns.
* The boost capacitor's bottom plate is lifted from REF, not from A. Lifted
* from A, every pulse drew the gate's charge out of the floating residue nodes
* and left them 30 to 55 mV below the top plates.
.subckt kempas_core_boot VDDA VSS EN A B REF w=8u ng=4 cboost=11u

* control inverters
XI1N enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XI1P enb EN VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XI2N track enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XI2P track enb VDDA VDDA sg13_lv_pmos w=1u l=0.13u

* hold delay
* The bottom plate is released to VSS three stages after the gate starts to
* fall, so the input device never drags A down at the end of the pulse.
XD1N delay1 track VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XD1P delay1 track VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XD2N delay2 delay1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XD2P delay2 delay1 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XD3N hold delay2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XD3P hold delay2 VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XD4N go hold VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XD4P go hold VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u

* switch
XMS A gate B VSS sg13_lv_nmos w={w} l=0.13u ng={ng}

* boost capacitor
* about ten times the gate side, so the gate reaches 0.9 VDDA above REF
XCB boost bottom cap_cmim w={cboost} l={cboost}
XMBI REF gate bottom VSS sg13_lv_nmos w=1u l=0.13u
XMBB bottom hold VSS VSS sg13_lv_nmos w=1u l=0.13u
XMCH boost gate VDDA boost sg13_lv_pmos w=1u l=0.13u

* gate pass device
XMBP gate pass_gate boost boost sg13_lv_pmos w=2u l=0.13u ng=2
XMXH pass_gate gate boost boost sg13_lv_pmos w=0.3u l=0.13u
* starts the boost once the bottom plate is released, stops it at once
XMXS pass_gate track start VSS sg13_lv_nmos w=1u l=0.13u
XMXT start go bottom VSS sg13_lv_nmos w=1u l=0.13u
XMXG pass_gate gate bottom VSS sg13_lv_nmos w=0.5u l=0.13u

* gate pull-down
* cascode, gate goes above VDDA
XMGC gate VDDA cascode VSS sg13_lv_nmos w=2u l=0.13u
XMGP1 cascode enb VSS VSS sg13_lv_nmos w=2u l=0.13u
.ends

* bootstrapped NMOS switch between A and B, boosted from B
* It joins the main pair's gates (B) to a top plate (A) for the decisions.
* The boost capacitor's bottom plate follows B, so the gate stays about
* 0.9 VDDA above B whatever the input and the oxide sees no more than that.
* B floats, so nothing may feed it or drag it while the switch is on or
* turning off. The recharge device is split in two, because one pmos gated
* by the switch's gate conducts from VDDA whenever B is near VSS, and it fed
* B enough at fast_hot to bend the transfer by 1.3 mV at 0.95 V. At turn-off
* XMXR lifts pass_gate to the boost before the gate is pulled down, so the
* boost capacitor is not drained through XMBP; drained, it dragged B below
* VSS and at slow_cold the switch came on again without its boost. XMBS
* holds the bottom plate at B while the gate rises, since B has no REF
* behind it.
.subckt kempas_core_iso VDDA VSS EN A B w=64u ng=32 cboost=30u

* control inverters
XI1N enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XI1P enb EN VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XI2N track enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XI2P track enb VDDA VDDA sg13_lv_pmos w=1u l=0.13u

* hold delay
XD1N delay1 track VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XD1P delay1 track VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XD2N delay2 delay1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XD2P delay2 delay1 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XD3N hold delay2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XD3P hold delay2 VDDA VDDA sg13_lv_pmos w=1u l=0.13u

* switch
XMS A gate B VSS sg13_lv_nmos w={w} l=0.13u ng={ng}

* boost capacitor
XCB boost bottom cap_cmim w={cboost} l={cboost}
XMBI B gate bottom VSS sg13_lv_nmos w=1u l=0.13u
XMBS B track bottom VSS sg13_lv_nmos w=1u l=0.13u
XMBB bottom hold clamp VSS sg13_lv_nmos w=1u l=0.13u
XMBE clamp enb VSS VSS sg13_lv_nmos w=1u l=0.13u
XMCA recharge track VDDA VDDA sg13_lv_pmos w=2u l=0.13u
XMCH boost gate recharge boost sg13_lv_pmos w=2u l=0.13u

* gate pass device
XMBP gate pass_gate boost boost sg13_lv_pmos w=2u l=0.13u ng=2
XMXH pass_gate gate boost boost sg13_lv_pmos w=0.3u l=0.13u
XMXR pass_gate track boost boost sg13_lv_pmos w=0.5u l=0.13u
XMXS pass_gate track start VSS sg13_lv_nmos w=1u l=0.13u
XMXT start track bottom VSS sg13_lv_nmos w=1u l=0.13u
XMXG pass_gate gate bottom VSS sg13_lv_nmos w=0.5u l=0.13u

* gate pull-down
XMGC gate VDDA cascode VSS sg13_lv_nmos w=2u l=0.13u
XMGP1 cascode delay1 VSS VSS sg13_lv_nmos w=2u l=0.13u
.ends

.subckt kempas_core VDDA VSS CMPCLK SAMPLE SHARE CLEAR TOPP TOPN OUTP OUTN MIDDLE

* clock input inverter
* drives the first-stage tail and its two resets
XNCK ckb CMPCLK VSS VSS sg13_lv_nmos w=3u l=0.13u ng=3
XPCK ckb CMPCLK VDDA VDDA sg13_lv_pmos w=6u l=0.13u ng=6

* tail
* one tail for both pairs, so the residue weight is set by their widths alone
* A small tail keeps the pairs near moderate inversion at fast_hot, where their
* gain during integration sets how much of the latch's offset reaches the input.
XMT tail ckb VDDA VDDA sg13_lv_pmos w=8u l=0.13u ng=4

* main pair, gates on GP and GN
* four 4 / 1.04 um units a side, as long as the 0.1 mV decision at slow_cold
* allows, since the kit's current mismatch falls with length
* own well on the tail, less body effect at 0.5 V common mode
XM1A a GP tail tail sg13_lv_pmos w=4u l=1.04u ng=2
XM1B a GP tail tail sg13_lv_pmos w=4u l=1.04u ng=2
XM1C a GP tail tail sg13_lv_pmos w=4u l=1.04u ng=2
XM1D a GP tail tail sg13_lv_pmos w=4u l=1.04u ng=2
XM2A b GN tail tail sg13_lv_pmos w=4u l=1.04u ng=2
XM2B b GN tail tail sg13_lv_pmos w=4u l=1.04u ng=2
XM2C b GN tail tail sg13_lv_pmos w=4u l=1.04u ng=2
XM2D b GN tail tail sg13_lv_pmos w=4u l=1.04u ng=2

* residue pair, eight units a side
* Its offset counts twice at the input, so it must match at least as well as
* the main pair, and the same unit keeps the weight at the width ratio.
XMR1A a RESP tail tail sg13_lv_pmos w=4u l=1.04u ng=2
XMR1B a RESP tail tail sg13_lv_pmos w=4u l=1.04u ng=2
XMR1C a RESP tail tail sg13_lv_pmos w=4u l=1.04u ng=2
XMR1D a RESP tail tail sg13_lv_pmos w=4u l=1.04u ng=2
XMR1E a RESP tail tail sg13_lv_pmos w=4u l=1.04u ng=2
XMR1F a RESP tail tail sg13_lv_pmos w=4u l=1.04u ng=2
XMR1G a RESP tail tail sg13_lv_pmos w=4u l=1.04u ng=2
XMR1H a RESP tail tail sg13_lv_pmos w=4u l=1.04u ng=2
XMR2A b RESN tail tail sg13_lv_pmos w=4u l=1.04u ng=2
XMR2B b RESN tail tail sg13_lv_pmos w=4u l=1.04u ng=2
XMR2C b RESN tail tail sg13_lv_pmos w=4u l=1.04u ng=2
XMR2D b RESN tail tail sg13_lv_pmos w=4u l=1.04u ng=2
XMR2E b RESN tail tail sg13_lv_pmos w=4u l=1.04u ng=2
XMR2F b RESN tail tail sg13_lv_pmos w=4u l=1.04u ng=2
XMR2G b RESN tail tail sg13_lv_pmos w=4u l=1.04u ng=2
XMR2H b RESN tail tail sg13_lv_pmos w=4u l=1.04u ng=2

* second stage: a latch on its own tail (double tail)
* The first stage only integrates. The latch has VDDA across it, so it is not
* starved by the slow input pairs at slow_cold, where the single-stage latch
* stacked on them took 3.7 ns in the extracted layout for a 0.05 mV input.
* tail: 2 um fires the latch within 1.9 ns at slow_cold
XMT2 lt CMPCLK VSS VSS sg13_lv_nmos w=2u l=0.13u
* cross pairs 0.52 um long for matching; at 0.26 um their offset reached
* 14 mV at the input at fast_hot
XM3 oa ob VDDA VDDA sg13_lv_pmos w=4u l=0.52u ng=2
XM4 ob oa VDDA VDDA sg13_lv_pmos w=4u l=0.52u ng=2
XM5 oa ob lt VSS sg13_lv_nmos w=4u l=0.52u ng=2
XM6 ob oa lt VSS sg13_lv_nmos w=4u l=0.52u ng=2

* latch inputs: hold the outputs at VDDA while a and b are low
* Strong and at minimum length, so they let go while a and b are still low
* (0.5 V at slow_cold). Weak or long ones let go only near VDDA less one
* threshold, where at fast_hot the input pairs are in triode and their gain
* has gone, so the latch's offset reached 43 mV at the input.
XMIA oa a VDDA VDDA sg13_lv_pmos w=6u l=0.13u ng=2
XMIB ob b VDDA VDDA sg13_lv_pmos w=6u l=0.13u ng=2

* first-stage reset to VSS while CMPCLK is low
* Longer than minimum, because their mismatch in turn-off and charge was the
* largest offset left at fast_hot (16 mV in one seed at 0.5 / 0.13 um).
XMRA a ckb VSS VSS sg13_lv_nmos w=1u l=0.26u
XMRB b ckb VSS VSS sg13_lv_nmos w=1u l=0.26u

* SR latch holds the decision through reset
* buffered, because its state loading oa and ob showed as 3 mV of hysteresis
* A decision for N lets a rise first, so oa falls, oab rises and OUTN rises
* three gates later.
XBA VDDA VSS oa oab kempas_core_inv
XBB VDDA VSS ob obb kempas_core_inv
XLP VDDA VSS obb qn qp kempas_core_nor2
XLN VDDA VSS oab qp qn kempas_core_nor2
XOP VDDA VSS qp OUTP kempas_core_inv
XON VDDA VSS qn OUTN kempas_core_inv

* boost reference for the share and clear switches
* Two equal diode-connected NMOS from VDDA, REF near 0.54 V at typical, 0.48 V
* at slow_cold and 0.60 V at fast_hot with the switches' 1.5 uA average load.
* The switches' gate then sits about VDDA above their 0.5 V ends. It takes 5 uA
* and nothing in power-down, where VDDA is clamped.
* 1 / 4 um: about 16 kohm at REF
XMRU VDDA VDDA REF VSS sg13_lv_nmos w=1u l=4u
XMRL REF REF VSS VSS sg13_lv_nmos w=1u l=4u
* decoupling to VDDA, about 4 pF, holds REF while a clear pulse starts
XMRC VDDA REF VDDA VDDA sg13_lv_pmos w=64u l=4u ng=8

* share and clear switches
* 8 um shares about 1 pF in series within 0.3 ns at slow_cold
XSP VDDA VSS SHARE TOPP RESP REF kempas_core_boot
XSN VDDA VSS SHARE TOPN RESN REF kempas_core_boot
* Clear is two switches in series, each boosted from its own side. One switch
* boosted from RESP alone left 1.4 mV of its own charge across the residue
* capacitors, which showed as a systematic comparator offset.
* MIDDLE is held near VREF/2 by kempas_cmref during the wake restore, so a
* CLEAR there also sets the residue common mode.
XCLP VDDA VSS CLEAR RESP MIDDLE REF kempas_core_boot w=16u ng=8 cboost=16u
XCLN VDDA VSS CLEAR RESN MIDDLE REF kempas_core_boot w=16u ng=8 cboost=16u

* residue capacitors
* In the running loop the residue pair weighs about 2, its width ratio, so a
* share ratio k near 0.43 keeps the loop's own a near 0.9 (0.86 at fast_hot,
* 0.91 at typ and 1.016 at slow_cold in 48-code sine records).
XCRP RESP VSS cap_cmim w=48.9u l=48.9u
XCRN RESN VSS cap_cmim w=48.9u l=48.9u

* main pair gates off the top plates while they track
* A gate on a tracking top plate holds a charge that is cubic in the input,
* because the pair's inversion and its floating tail both follow the input
* (third harmonic near -60 dBc at fast_hot). The gates are held at VSS while
* SAMPLE is high and joined to the top plates once the sampling switches are
* off, so their charge is the same in every conversion. The top plates then
* share the sample with the gates, which costs about 3 % of gain.
* Three slow stages: connect rises two of them after SAMPLE falls, when the
* sampling switches are off, and falls at once when SAMPLE rises. discharge
* falls at once and rises three of them after SAMPLE rises, once the
* switches' bottom plates have left GP and GN. Pulled low earlier, GP took
* the bottom plate below VSS, and at slow_cold the switch then lost its boost.
XGD1N gate_delay1 SAMPLE VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XGD1P gate_delay1 SAMPLE VDDA VDDA sg13_lv_pmos w=0.5u l=0.5u
XGD2N gate_delay2 gate_delay1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XGD2P gate_delay2 gate_delay1 VDDA VDDA sg13_lv_pmos w=0.5u l=0.5u
XGD3N gate_delay3 gate_delay2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XGD3P gate_delay3 gate_delay2 VDDA VDDA sg13_lv_pmos w=0.5u l=0.5u
XGB VDDA VSS SAMPLE sample_b kempas_core_inv
XGC VDDA VSS SAMPLE gate_delay2 connect kempas_core_nor2
XGE VDDA VSS sample_b gate_delay3 discharge kempas_core_nor2
* 64 um. At 4 um the clock's kick through the pair lifted GP and GN behind
* the switch, which weakened the main pair against the residue pair and
* raised a from 0.87 to 0.97 (residue bench, typ).
XSGP VDDA VSS connect TOPP GP kempas_core_iso
XSGN VDDA VSS connect TOPN GN kempas_core_iso
XDGP GP discharge VSS VSS sg13_lv_nmos w=1u l=0.13u
XDGN GN discharge VSS VSS sg13_lv_nmos w=1u l=0.13u

* tail keeper
* With the gates at VSS while tracking, the pairs took the tail down to VSS,
* and at slow_cold the coupling of its 1 V rise at the MSB decided the drawn
* core's first decision. A weak pmos holds the tail about a threshold above
* the lower gate while CMPCLK is low, as the floating tail used to sit.
XKEEP tail VSS VDDA VDDA sg13_lv_pmos w=0.15u l=8u

* estimated wire loads, each net's total wiring in the extraction of the drawn core
XCP1 RESP 0 cparasitic c=67f
XCP2 RESN 0 cparasitic c=67f
XCP3 ckb 0 cparasitic c=18f
XCP4 tail 0 cparasitic c=54f
XCP5 a 0 cparasitic c=19f
XCP6 b 0 cparasitic c=19f
XCP7 TOPP 0 cparasitic c=27f
XCP8 TOPN 0 cparasitic c=27f
XCP9 oa 0 cparasitic c=7f
XCP10 ob 0 cparasitic c=7f
XCP11 qp 0 cparasitic c=3f
XCP12 qn 0 cparasitic c=3f
XCP13 REF 0 cparasitic c=58f
XCP14 GP 0 cparasitic c=42f
XCP15 GN 0 cparasitic c=42f
XCP16 connect 0 cparasitic c=7f

.ends
