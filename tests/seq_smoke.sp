KEMPAS sequencer smoke test
.param vdd=1.2
.include circuits/kempas_seq.sp

* Clock, reset and power-down
* Rising edges sit at 3.125 ns + k * 6.25 ns. PD rises in cycle 5 of the fifth
* conversion and is held for 0.5 us.
Vclk clk 0 pulse(0 {vdd} 3.125n 50p 50p 3.075n 6.25n)
Vrst rst_n 0 pwl(0 0 20n 0 20.05n {vdd})
Vpd pd 0 pwl(0 0 680n 0 680.05n {vdd} 1180n {vdd} 1180.05n 0)

* Comparator pattern
* Each level is set 1 ns after the rising edge of its decision cycle. The codes
* are 0xA5 0xFF 0x5A 0x00 0x81 before power-down and 0x01 0xFE 0x6D after it.
Vcmpp cmpp 0 pwl(0 0
+ 285.375n 0 285.425n {vdd} 291.625n {vdd} 291.675n 0 297.875n 0 297.925n {vdd}
+ 304.125n {vdd} 304.175n 0 316.625n 0 316.675n {vdd} 322.875n {vdd} 322.925n 0
+ 329.125n 0 329.175n {vdd}
+ 485.375n {vdd} 485.425n 0 491.625n 0 491.675n {vdd} 497.875n {vdd} 497.925n 0
+ 504.125n 0 504.175n {vdd} 516.625n {vdd} 516.675n 0 522.875n 0 522.925n {vdd}
+ 529.125n {vdd} 529.175n 0
+ 685.375n 0 685.425n {vdd} 691.625n {vdd} 691.675n 0 729.125n 0 729.175n {vdd}
+ 1447.875n {vdd} 1447.925n 0 1491.625n 0 1491.675n {vdd}
+ 1591.625n {vdd} 1591.675n 0
+ 1654.125n 0 1654.175n {vdd} 1666.625n {vdd} 1666.675n 0 1672.875n 0 1672.925n {vdd}
+ 1685.375n {vdd} 1685.425n 0 1691.625n 0 1691.675n {vdd})
Bcmpn cmpn 0 v = {vdd} - v(cmpp)

Xseq clk rst_n pd cmpp cmpn sample cmpclk resen clear share hdr_en disch
+ dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ code7 code6 code5 code4 code3 code2 code1 code0 code_valid ready kempas_seq

.control
tran 100p 1720n
set wr_singlescale
set wr_vecnames
wrdata seq_smoke.txt clk rst_n pd cmpp cmpn sample cmpclk resen clear share hdr_en disch
+ dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ code7 code6 code5 code4 code3 code2 code1 code0 code_valid ready
.endc
.end
