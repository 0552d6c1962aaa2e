* kempas_core: StrongARM comparator with residue pair, SR latch, residue share and clear

.subckt kempas_core_inv VDD VSS A Y
XN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
.ends

.subckt kempas_core_nand2 VDD VSS A B Y
XNA Y A m VSS sg13_lv_nmos w=0.6u l=0.13u
XNB m B VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPA Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XPB Y B VDD VDD sg13_lv_pmos w=0.6u l=0.13u
.ends

.subckt kempas_core VDDA VSS CMPCLK RESEN SHARE CLEAR TOPP TOPN OUTP OUTN

* input inverters
* drives both tails and four resets
XNCK ckb CMPCLK VSS VSS sg13_lv_nmos w=3u l=0.13u ng=3
XPCK ckb CMPCLK VDDA VDDA sg13_lv_pmos w=6u l=0.13u ng=6
XNRE resb RESEN VSS VSS sg13_lv_nmos w=1u l=0.13u
XPRE resb RESEN VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=2
XNRN ren resb VSS VSS sg13_lv_nmos w=1u l=0.13u
XPRN ren resb VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=2
XISH VDDA VSS SHARE shb kempas_core_inv
XIC VDDA VSS CLEAR clb kempas_core_inv

* switch gate drivers
XNSH sh shb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPSH sh shb VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XNCL cl clb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPCL cl clb VDDA VDDA sg13_lv_pmos w=1u l=0.13u

* main pair and tail
* tail at 4 um keeps the MSB decision at 0.5 V within 2.5 ns at ss
XMT tail ckb VDDA VDDA sg13_lv_pmos w=8u l=0.13u ng=4
* own well on the tail, less body effect at 0.5 V common mode
XM1 a TOPP tail tail sg13_lv_pmos w=8u l=0.13u ng=4
XM2 b TOPN tail tail sg13_lv_pmos w=8u l=0.13u ng=4

* residue pair, twice as wide, with its own tail
* its tail is clocked in every decision, and the drain switches pass its current
* only while RESEN is high, so that in decisions 1 to 4 the pair never touches a and b
XMRT srp ckb VDDA VDDA sg13_lv_pmos w=16u l=0.13u ng=8
XMR1 dp RESP srp srp sg13_lv_pmos w=16u l=0.13u ng=8
XMR2 dn RESN srp srp sg13_lv_pmos w=16u l=0.13u ng=8
* drain switches, NMOS halves on from the start of integration while a and b
* are near VSS; wider switches keep a steadier over corners, narrower ones keep
* the MSB decision at slow_cold within the clock phase
XMD1 a ren dp VSS sg13_lv_nmos w=32u l=0.13u ng=16
XMD2 b ren dn VSS sg13_lv_nmos w=32u l=0.13u ng=16
XMD3 a resb dp VDDA sg13_lv_pmos w=8u l=0.13u ng=4
XMD4 b resb dn VDDA sg13_lv_pmos w=8u l=0.13u ng=4

* latch
XM3 oa ob a VDDA sg13_lv_pmos w=2u l=0.13u ng=2
XM4 ob oa b VDDA sg13_lv_pmos w=2u l=0.13u ng=2
XM5 oa ob VSS VSS sg13_lv_nmos w=1u l=0.13u
XM6 ob oa VSS VSS sg13_lv_nmos w=1u l=0.13u

* reset to VSS while CMPCLK is low
XMRA a ckb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMRB b ckb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMROA oa ckb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMROB ob ckb VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* SR latch holds the decision through reset
* buffered, because its state loading oa and ob showed as 3 mV of hysteresis
XBA VDDA VSS oa oab kempas_core_inv
XBB VDDA VSS ob obb kempas_core_inv
XLP VDDA VSS obb qn qp kempas_core_nand2
XLN VDDA VSS oab qp qn kempas_core_nand2
XOP VDDA VSS qn OUTP kempas_core_inv
XON VDDA VSS qp OUTN kempas_core_inv

* share and clear switches, near VSS at the end of a conversion
* 0.96 pF shared within 3 ns to 1%
XMSP RESP sh TOPP VSS sg13_lv_nmos w=2u l=0.13u ng=2
XMSN RESN sh TOPN VSS sg13_lv_nmos w=2u l=0.13u ng=2
XMCL RESP cl RESN VSS sg13_lv_nmos w=2u l=0.13u ng=2

* residue capacitors, trimmed for a near 0.87 at typical (k near 0.49)
XCRP RESP VSS cap_cmim w=35u l=35u
XCRN RESN VSS cap_cmim w=35u l=35u

* estimated wire loads
XCP1 RESP 0 cparasitic c=15f
XCP2 RESN 0 cparasitic c=15f
XCP3 ckb 0 cparasitic c=15f
XCP4 resb 0 cparasitic c=5f
XCP9 ren 0 cparasitic c=5f
XCP5 sh 0 cparasitic c=5f
XCP6 cl 0 cparasitic c=3f
XCP7 TOPP 0 cparasitic c=5f
XCP8 TOPN 0 cparasitic c=5f
.ends
