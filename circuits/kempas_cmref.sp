* KEMPAS residue restore reference, near VREF/2 on the clear switches' middle node
.subckt kempas_cmref VDD VREF VSS CMREF MIDDLE

* enable inputs
* On VDD, so the top switch's gate sits above VREF in power-down, where VDDA
* is clamped and a VDDA inverter would turn the string on.
XI1N enable_b CMREF VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XI1P enable_b CMREF VDD VDD sg13_lv_pmos w=1u l=0.13u
XI2N enable enable_b VSS VSS sg13_lv_nmos w=1u l=0.13u
XI2P enable enable_b VDD VDD sg13_lv_pmos w=2u l=0.13u

* string switches
* about 40 ohm each, matched against each other to hold the tap within 1 mV
XSWT top enable_b VREF VREF sg13_lv_pmos w=24u l=0.13u ng=6
XSWB bottom enable VSS VSS sg13_lv_nmos w=10u l=0.13u ng=4

* divider, thirty units over twenty-eight
* The tap sits 17.2 mV under VREF/2, in the middle of where the top plates'
* common mode sits in the first decisions after a wake (11 to 24 mV under
* the sampled 0.5 V at slow_cold and fast_hot), because the main pair's
* gates join them from VSS.
* About 10 kohm a side settles both residue capacitors (5.4 pF together)
* with a 26 ns time constant, and draws about 50 uA only while CMREF is high.
* Separate units average the sheet mismatch of one long resistor.
XRT1 top t1 VSS rppd w=2u l=2.3u
XRT2 t1 t2 VSS rppd w=2u l=2.3u
XRT3 t2 t3 VSS rppd w=2u l=2.3u
XRT4 t3 t4 VSS rppd w=2u l=2.3u
XRT5 t4 t5 VSS rppd w=2u l=2.3u
XRT6 t5 t6 VSS rppd w=2u l=2.3u
XRT7 t6 t7 VSS rppd w=2u l=2.3u
XRT8 t7 t8 VSS rppd w=2u l=2.3u
XRT9 t8 t9 VSS rppd w=2u l=2.3u
XRT10 t9 t10 VSS rppd w=2u l=2.3u
XRT11 t10 t11 VSS rppd w=2u l=2.3u
XRT12 t11 t12 VSS rppd w=2u l=2.3u
XRT13 t12 t13 VSS rppd w=2u l=2.3u
XRT14 t13 t14 VSS rppd w=2u l=2.3u
XRT15 t14 t15 VSS rppd w=2u l=2.3u
XRT16 t15 t16 VSS rppd w=2u l=2.3u
XRT17 t16 t17 VSS rppd w=2u l=2.3u
XRT18 t17 t18 VSS rppd w=2u l=2.3u
XRT19 t18 t19 VSS rppd w=2u l=2.3u
XRT20 t19 t20 VSS rppd w=2u l=2.3u
XRT21 t20 t21 VSS rppd w=2u l=2.3u
XRT22 t21 t22 VSS rppd w=2u l=2.3u
XRT23 t22 t23 VSS rppd w=2u l=2.3u
XRT24 t23 t24 VSS rppd w=2u l=2.3u
XRT25 t24 t25 VSS rppd w=2u l=2.3u
XRT26 t25 t26 VSS rppd w=2u l=2.3u
XRT27 t26 t27 VSS rppd w=2u l=2.3u
XRT28 t27 t28 VSS rppd w=2u l=2.3u
XRT29 t28 t29 VSS rppd w=2u l=2.3u
XRT30 t29 MIDDLE VSS rppd w=2u l=2.3u
XRB1 MIDDLE b1 VSS rppd w=2u l=2.3u
XRB2 b1 b2 VSS rppd w=2u l=2.3u
XRB3 b2 b3 VSS rppd w=2u l=2.3u
XRB4 b3 b4 VSS rppd w=2u l=2.3u
XRB5 b4 b5 VSS rppd w=2u l=2.3u
XRB6 b5 b6 VSS rppd w=2u l=2.3u
XRB7 b6 b7 VSS rppd w=2u l=2.3u
XRB8 b7 b8 VSS rppd w=2u l=2.3u
XRB9 b8 b9 VSS rppd w=2u l=2.3u
XRB10 b9 b10 VSS rppd w=2u l=2.3u
XRB11 b10 b11 VSS rppd w=2u l=2.3u
XRB12 b11 b12 VSS rppd w=2u l=2.3u
XRB13 b12 b13 VSS rppd w=2u l=2.3u
XRB14 b13 b14 VSS rppd w=2u l=2.3u
XRB15 b14 b15 VSS rppd w=2u l=2.3u
XRB16 b15 b16 VSS rppd w=2u l=2.3u
XRB17 b16 b17 VSS rppd w=2u l=2.3u
XRB18 b17 b18 VSS rppd w=2u l=2.3u
XRB19 b18 b19 VSS rppd w=2u l=2.3u
XRB20 b19 b20 VSS rppd w=2u l=2.3u
XRB21 b20 b21 VSS rppd w=2u l=2.3u
XRB22 b21 b22 VSS rppd w=2u l=2.3u
XRB23 b22 b23 VSS rppd w=2u l=2.3u
XRB24 b23 b24 VSS rppd w=2u l=2.3u
XRB25 b24 b25 VSS rppd w=2u l=2.3u
XRB26 b25 b26 VSS rppd w=2u l=2.3u
XRB27 b26 b27 VSS rppd w=2u l=2.3u
XRB28 b27 bottom VSS rppd w=2u l=2.3u

* estimated wire loads
XCP1 enable_b VSS cparasitic c=5f
XCP2 enable VSS cparasitic c=3f
XCP3 MIDDLE VSS cparasitic c=10f
.ends
