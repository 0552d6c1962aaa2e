* kempas_adc: converter top level, five analog blocks on both sides and the restore reference

.subckt kempas_adc VDD VREF VSS INP INN SAMPLE CMPCLK CLEAR SHARE HDR_EN DISCH CMREF
+ DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 OUTP OUTN

XHDR VDD VDDA VSS HDR_EN DISCH kempas_header

* sampling switches
XSWP VDDA VSS SAMPLE INP TOPP kempas_bootsw
XSWN VDDA VSS SAMPLE INN TOPN kempas_bootsw

* DAC and bottom-plate drivers
* A decision of 1 takes the P side's upper halves down and the N side's lower
* halves up, so DP drives D of the P side and U of the N side.
XDACP TOPP HP7 HP6 HP5 HP4 HP3 HP2 HP1 LP7 LP6 LP5 LP4 LP3 LP2 LP1 BP0 VSS kempas_cdac
XDACN TOPN HN7 HN6 HN5 HN4 HN3 HN2 HN1 LN7 LN6 LN5 LN4 LN3 LN2 LN1 BN0 VSS kempas_cdac
XDRVP VREF VSS DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 DN7 DN6 DN5 DN4 DN3 DN2 DN1
+ HP7 HP6 HP5 HP4 HP3 HP2 HP1 LP7 LP6 LP5 LP4 LP3 LP2 LP1 BP0 kempas_drivers
XDRVN VREF VSS DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 DP7 DP6 DP5 DP4 DP3 DP2 DP1
+ HN7 HN6 HN5 HN4 HN3 HN2 HN1 LN7 LN6 LN5 LN4 LN3 LN2 LN1 BN0 kempas_drivers

XCORE VDDA VSS CMPCLK SAMPLE SHARE CLEAR TOPP TOPN OUTP OUTN MIDDLE kempas_core

* residue common mode for the wake restore
XCMREF VDD VREF VSS CMREF MIDDLE kempas_cmref

* estimated wire loads of the control lines across the macro
XCPS SAMPLE 0 cparasitic c=20f
XCPC CMPCLK 0 cparasitic c=15f
XCPH SHARE 0 cparasitic c=10f
XCPL CLEAR 0 cparasitic c=10f
XCPR CMREF 0 cparasitic c=10f
XCPA VDDA 0 cparasitic c=50f
XCPP7 DP7 0 cparasitic c=10f
XCPP6 DP6 0 cparasitic c=10f
XCPP5 DP5 0 cparasitic c=10f
XCPP4 DP4 0 cparasitic c=10f
XCPP3 DP3 0 cparasitic c=10f
XCPP2 DP2 0 cparasitic c=10f
XCPP1 DP1 0 cparasitic c=10f
XCPP0 DP0 0 cparasitic c=5f
XCPN7 DN7 0 cparasitic c=10f
XCPN6 DN6 0 cparasitic c=10f
XCPN5 DN5 0 cparasitic c=10f
XCPN4 DN4 0 cparasitic c=10f
XCPN3 DN3 0 cparasitic c=10f
XCPN2 DN2 0 cparasitic c=10f
XCPN1 DN1 0 cparasitic c=10f
XCPN0 DN0 0 cparasitic c=5f
.ends
