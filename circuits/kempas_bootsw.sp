* KEMPAS bootstrapped sampling switch, one side
.subckt kempas_bootsw VDDA VSS SAMPLE IN TOP

* control inverters
* drives gate pull-down and next stage
XMI1P sample_b SAMPLE VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XMI1N sample_b SAMPLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* drives start-up NMOS and delay
XMI2P track sample_b VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XMI2N track sample_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XCP1 sample_b VSS cparasitic c=2f
XCP2 track VSS cparasitic c=2f

* hold delay
* hold_late lags track by three stages. At the start of tracking the gate stays
* clamped while pass_gate falls, which keeps the gate from undershooting VSS. At the
* end, the bottom plate is released to VSS only after the switch is off.
* delay only, minimum load
XMI3P delay1 track VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XMI3N delay1 track VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMI4P delay2 delay1 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XMI4N delay2 delay1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* drives bottom and gate clamps
XMI5P hold_late delay2 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XMI5N hold_late delay2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XCP3 hold_late VSS cparasitic c=2f

* sampling switch
* 1 V step to 1 mV in 12 ns at ss
XMS IN gate TOP VSS sg13_lv_nmos w=2u l=0.13u ng=1
XCP4 gate VSS cparasitic c=3f

* boost capacitor
* 0.3 pF, gate drive about 0.9 VDDA
XCB boost bottom cap_cmim w=14u l=14u
XCP5 boost VSS cparasitic c=5f
XCP6 bottom VSS cparasitic c=5f
* bottom plate follows IN only, small for PD leakage
XMBI IN gate bottom VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* Long and wide so that it out-leaks XMBI when VDDA is off. Otherwise the bottom
* plate creeps up toward IN and lifts the gate through the boost capacitor.
* bottom to VSS in hold
XMBB bottom hold_late VSS VSS sg13_lv_nmos w=2u l=0.3u ng=1
* recharges 0.3 pF in hold
XMCH boost gate VDDA boost sg13_lv_pmos w=1u l=0.13u ng=1

* gate pass device
* Weak on purpose. The gate rises over about 2 ns, so TOP keeps up and the switch
* oxide stays near VDDA even for a full 1 V step from an empty TOP.
* slow gate rise, small injection
XMBP gate pass_gate boost boost sg13_lv_pmos w=0.15u l=0.5u ng=1
* weak, XMXS must win at start
XMXH pass_gate gate boost boost sg13_lv_pmos w=0.15u l=0.13u ng=1
* starts the boost
XMXS pass_gate track bottom VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* holds pass_gate at IN
XMXG pass_gate gate bottom VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* gate pull-down
* cascode, gate goes above VDDA
XMGC gate VDDA cascode VSS sg13_lv_nmos w=1u l=0.13u ng=1
* gate to VSS in 0.2 ns
XMGP1 cascode sample_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* clamps gate while pass_gate falls
XMGP2 cascode hold_late VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends
