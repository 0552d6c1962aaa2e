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
* The long NMOS sinks about 5 uA from the header gate, and the VDDA ramp is set by
* that current against the gate charge of the header.
* switch only
XMSS1 gate enable soft VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* 130 ns ramp at typ
XMSS2 soft enable VSS VSS sg13_lv_nmos w=0.3u l=9.5u ng=1

* VDDA-high detect
* trips near VDD minus PMOS threshold
XMDT1P sense_b VDDA VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* weak stack, low leakage
XMDT1N sense_b VDDA sense1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMDT1M sense1 VDDA sense2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMDT1S sense2 VDDA VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* long PMOS: PD leakage
XMDT2P ready sense_b VDD VDD sg13_lv_pmos w=0.5u l=0.3u ng=1
XMDT2N ready sense_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* finish pull-down
* Once VDDA is nearly up, this stack takes the header gate the rest of the way to
* VSS, so the header reaches its full conductance before the first conversion.
* switch only
XMFN1 gate enable finish1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* inrush under 2 mA at ff
XMFN2 finish1 ready finish2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMFN3 finish2 ready VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* header
* The header sets both the VDDA ripple (about 2 mA times 9.6 ohm) and the power-down
* leakage. L = 0.4 um gives the least leakage for that resistance, and fingers stay
* at the model's 10 um limit.
* 9.6 ohm on, 192 nA off at ff
XMH VDDA gate VDD VDD sg13_lv_pmos w=640u l=0.4u ng=64

* decoupling
* 5 pF, PMOS for low gate leakage
XMDC VDDA VSS VDDA VDDA sg13_lv_pmos w=200u l=2u ng=20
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
* VDDA to 12 mV in 40 ns
XMCL VDDA clamp VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends
