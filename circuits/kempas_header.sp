* KEMPAS analog supply header
.subckt kempas_header VDD VDDA VSS HDR_EN DISCH

* enable inputs
* long PMOS, stacked NMOS: PD leakage
XMEN1P enable_b HDR_EN VDD VDD sg13_lv_pmos w=0.5u l=0.3u ng=1
XMEN1N enable_b HDR_EN enable_stack VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMEN1S enable_stack HDR_EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* drives pull-up and two stacks
XMEN2P enable enable_b VDD VDD sg13_lv_pmos w=1u l=0.3u ng=1
XMEN2N enable enable_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XCP1 enable_b VSS cparasitic c=1f
XCP2 enable VSS cparasitic c=3f

* gate pull-up
* gate at VDD in 5 ns
XMPU gate enable VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1
XCP3 gate VSS cparasitic c=10f

* soft-start
* The long NMOS sinks a small current from the header gate, and the VDDA ramp is
* set by that current against the gate charge of the header.
* switch only
XMSS1 gate enable soft VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* 158 ns ramp at ss, 1.08 V, 85 C, 4.5 mA inrush at ff, 1.32 V, -40 C
XMSS2 soft enable VSS VSS sg13_lv_nmos w=0.3u l=3u ng=1

* gate-low detect
* We sense the header gate rather than VDDA. The gate stays on its Miller plateau
* until VDDA is up, so a finish pull-down that trips below the plateau adds no inrush.
* trips 30 to 200 mV below the plateau
XMDTP ready gate VDD VDD sg13_lv_pmos w=0.3u l=0.4u ng=1
XMDTN ready gate VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1
XCP6 ready VSS cparasitic c=2f

* finish pull-down
* Once VDDA is up, this stack takes the header gate the rest of the way to VSS, so
* the header reaches its full conductance before the first conversion.
* switch only
XMFN1 gate enable finish1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* gate under 50 mV within 65 ns of the trip
XMFN2 finish1 ready finish2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMFN3 finish2 ready VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* header
* The header sets the power-down leakage, so it is kept at 9.6 ohm and the
* comparator's current edges are taken by the decoupling. L = 0.4 um gives the
* least leakage for that resistance, and fingers stay at the model's 10 um limit.
* 9.6 ohm on, 192 nA off at ff
XMH VDDA gate VDD VDD sg13_lv_pmos w=640u l=0.4u ng=64

* decoupling
* Each comparator decision takes up to 0.75 pC from VDDA within about 150 ps,
* mostly to charge the tail and the input pairs' wells. The header, kept small for
* leakage, supplies only part of that edge, so the droop is set mostly here.
* 100 pF, 8.8 mV droop at ff, 1.32 V, PMOS for low gate leakage
XMDC VDDA VSS VDDA VDDA sg13_lv_pmos w=4000u l=2u ng=400
XCP4 VDDA VSS cparasitic c=10f

* clamp inputs
* long PMOS: PD leakage
XMDS1P discharge_b DISCH VDD VDD sg13_lv_pmos w=0.5u l=0.3u ng=1
XMDS1N discharge_b DISCH VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* stacked NMOS: PD leakage
XMDS2P clamp discharge_b VDD VDD sg13_lv_pmos w=1u l=0.3u ng=1
XMDS2N clamp discharge_b clamp_stack VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMDS2S clamp_stack discharge_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XCP5 clamp VSS cparasitic c=2f

* clamp
* 50 pF to 12 mV in 20 ns
XMCL VDDA clamp VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1
.ends
