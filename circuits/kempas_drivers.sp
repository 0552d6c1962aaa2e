* kempas_drivers: one side's bottom-plate drivers on VREF

* three inverters a weight: input inverter, predriver, driver
* D low keeps the bottom plate at VREF, also in power-down
.subckt kempas_drv_msb VREF VSS D B
XN1 x1 D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP1 x1 D VREF VREF sg13_lv_pmos w=0.6u l=0.13u
XN2 x2 x1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XP2 x2 x1 VREF VREF sg13_lv_pmos w=1.2u l=0.13u
* 0.5 pF through 128 units within 2.5 ns at ss
XN3 B x2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
* holds unswitched plates against the top-plate step
XP3 B x2 VREF VREF sg13_lv_pmos w=4u l=0.13u ng=4
XCP1 x2 0 cparasitic c=2f
.ends

.subckt kempas_drv_b6 VREF VSS D B
XN1 x1 D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP1 x1 D VREF VREF sg13_lv_pmos w=0.6u l=0.13u
XN2 x2 x1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP2 x2 x1 VREF VREF sg13_lv_pmos w=0.6u l=0.13u
* half the MSB load
XN3 B x2 VSS VSS sg13_lv_nmos w=1u l=0.13u
XP3 B x2 VREF VREF sg13_lv_pmos w=2u l=0.13u ng=2
XCP1 x2 0 cparasitic c=1f
.ends

.subckt kempas_drv_b5 VREF VSS D B
XN1 x1 D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP1 x1 D VREF VREF sg13_lv_pmos w=0.6u l=0.13u
XN2 x2 x1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP2 x2 x1 VREF VREF sg13_lv_pmos w=0.6u l=0.13u
XN3 B x2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP3 B x2 VREF VREF sg13_lv_pmos w=1u l=0.13u
XCP1 x2 0 cparasitic c=1f
.ends

* weights of 16 units and less share one minimum-size driver
.subckt kempas_drv_small VREF VSS D B
XN1 x1 D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP1 x1 D VREF VREF sg13_lv_pmos w=0.6u l=0.13u
XN2 x2 x1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP2 x2 x1 VREF VREF sg13_lv_pmos w=0.6u l=0.13u
XN3 B x2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP3 B x2 VREF VREF sg13_lv_pmos w=0.6u l=0.13u
XCP1 x2 0 cparasitic c=1f
.ends

.subckt kempas_drivers VREF VSS D7 D6 D5 D4 D3 D2 D1 D0 B7 B6 B5 B4 B3 B2 B1 B0 BD
X7 VREF VSS D7 B7 kempas_drv_msb
X6 VREF VSS D6 B6 kempas_drv_b6
X5 VREF VSS D5 B5 kempas_drv_b5
X4 VREF VSS D4 B4 kempas_drv_small
X3 VREF VSS D3 B3 kempas_drv_small
X2 VREF VSS D2 B2 kempas_drv_small
X1 VREF VSS D1 B1 kempas_drv_small
X0 VREF VSS D0 B0 kempas_drv_small

* dummy unit held at VREF through a driver like the LSB's
XD VREF VSS VSS BD kempas_drv_small

* VREF decoupling, 0.94 pF
XCR VREF VSS cap_cmim w=25u l=25u
.ends
