* kempas_drivers: one side's bottom-plate drivers on VREF

* down driver, three inverters: input, predriver, driver
* D low keeps the plate at VREF, also in power-down
.subckt kempas_drv_down VREF VSS D B wn=0.3u wp=0.6u wpre=0.3u
XN1 x1 D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP1 x1 D VREF VREF sg13_lv_pmos w=0.6u l=0.13u
XN2 x2 x1 VSS VSS sg13_lv_nmos w={wpre} l=0.13u
XP2 x2 x1 VREF VREF sg13_lv_pmos w={2*wpre} l=0.13u
XN3 B x2 VSS VSS sg13_lv_nmos w={wn} l=0.13u
XP3 B x2 VREF VREF sg13_lv_pmos w={wp} l=0.13u
XCP1 x2 0 cparasitic c=1f
.ends

* small down driver, one minimum inverter that is its own input stage
.subckt kempas_drv_down_small VREF VSS D B
XN1 B D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP1 B D VREF VREF sg13_lv_pmos w=0.6u l=0.13u
.ends

* up driver, two inverters: input, driver
* U low keeps the plate at VSS, also in power-down. One stage fewer than the
* down driver, with a stronger input stage, so both halves of a weight move
* within a gate delay of each other.
.subckt kempas_drv_up VREF VSS U B wn=0.3u wp=0.6u win=0.3u
XN1 x1 U VSS VSS sg13_lv_nmos w={win} l=0.13u
XP1 x1 U VREF VREF sg13_lv_pmos w={2*win} l=0.13u
XN2 B x1 VSS VSS sg13_lv_nmos w={wn} l=0.13u
XP2 B x1 VREF VREF sg13_lv_pmos w={wp} l=0.13u
XCP1 x1 0 cparasitic c=1f
.ends

.subckt kempas_drivers VREF VSS D7 D6 D5 D4 D3 D2 D1 D0 U7 U6 U5 U4 U3 U2 U1
+ H7 H6 H5 H4 H3 H2 H1 L7 L6 L5 L4 L3 L2 L1 B0

* upper halves and B0 down
* 0.68 pF through 64 units, grown with the DAC unit from the sizes for 0.4 pF
XD7 VREF VSS D7 H7 kempas_drv_down wn=1.7u wp=3.4u wpre=1u
XD6 VREF VSS D6 H6 kempas_drv_down wn=0.85u wp=1.7u wpre=0.5u
XD5 VREF VSS D5 H5 kempas_drv_down wn=0.5u wp=1u
* 8 units and less on one minimum inverter each
XD4 VREF VSS D4 H4 kempas_drv_down_small
XD3 VREF VSS D3 H3 kempas_drv_down_small
XD2 VREF VSS D2 H2 kempas_drv_down_small
XD1 VREF VSS D1 H1 kempas_drv_down_small
XD0 VREF VSS D0 B0 kempas_drv_down_small

* lower halves up
* the PMOS pulls up, so it takes the width that the down driver gives its NMOS, doubled
XU7 VREF VSS U7 L7 kempas_drv_up wn=1.7u wp=3.4u win=1u
XU6 VREF VSS U6 L6 kempas_drv_up wn=0.85u wp=1.7u win=0.5u
XU5 VREF VSS U5 L5 kempas_drv_up wn=0.5u wp=1u
XU4 VREF VSS U4 L4 kempas_drv_up
XU3 VREF VSS U3 L3 kempas_drv_up
XU2 VREF VSS U2 L2 kempas_drv_up
XU1 VREF VSS U1 L1 kempas_drv_up

* VREF decoupling, 1.6 pF
XCR VREF VSS cap_cmim w=32.6u l=32.6u
.ends
