* kempas_adc: converter top level, five analog blocks on both sides

.subckt kempas_adc VDD VREF VSS INP INN SAMPLE CMPCLK RESEN CLEAR SHARE HDR_EN DISCH
+ DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 OUTP OUTN

XHDR VDD VDDA VSS HDR_EN DISCH kempas_header

* sampling switches
XSWP VDDA VSS SAMPLE INP TOPP kempas_bootsw
XSWN VDDA VSS SAMPLE INN TOPN kempas_bootsw

* DAC and bottom-plate drivers
XDACP TOPP BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPD kempas_cdac
XDACN TOPN BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 BND kempas_cdac
XDRVP VREF VSS DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPD kempas_drivers
XDRVN VREF VSS DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 BND kempas_drivers

XCORE VDDA VSS CMPCLK RESEN SHARE CLEAR TOPP TOPN OUTP OUTN kempas_core

* estimated wire loads of the control lines across the macro
XCPS SAMPLE 0 cparasitic c=20f
XCPC CMPCLK 0 cparasitic c=15f
XCPR RESEN 0 cparasitic c=10f
XCPH SHARE 0 cparasitic c=10f
XCPL CLEAR 0 cparasitic c=10f
XCPA VDDA 0 cparasitic c=50f
XCPP7 DP7 0 cparasitic c=5f
XCPP6 DP6 0 cparasitic c=5f
XCPP5 DP5 0 cparasitic c=5f
XCPP4 DP4 0 cparasitic c=5f
XCPP3 DP3 0 cparasitic c=5f
XCPP2 DP2 0 cparasitic c=5f
XCPP1 DP1 0 cparasitic c=5f
XCPP0 DP0 0 cparasitic c=5f
XCPN7 DN7 0 cparasitic c=5f
XCPN6 DN6 0 cparasitic c=5f
XCPN5 DN5 0 cparasitic c=5f
XCPN4 DN4 0 cparasitic c=5f
XCPN3 DN3 0 cparasitic c=5f
XCPN2 DN2 0 cparasitic c=5f
XCPN1 DN1 0 cparasitic c=5f
XCPN0 DN0 0 cparasitic c=5f
.ends
