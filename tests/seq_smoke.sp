KEMPAS sequencer smoke test
.param vdd=1.2
.include circuits/kempas_seq.sp

* Clock, reset and power-down
* Rising edges sit at 3.125 ns + k * 6.25 ns. PD rises in cycle 5 of the fifth
* conversion and is held for 0.5 us.
Vclk clk 0 pulse(0 {vdd} 3.125n 50p 50p 3.075n 6.25n)
Vrst rst_n 0 pwl(0 0 20n 0 20.05n {vdd})
Vpd pd 0 pwl(0 0 930n 0 930.05n {vdd} 1430n {vdd} 1430.05n 0)

* Comparator pattern
* Each level is set 1 ns after the rising edge of its decision cycle. The codes
* are 0xA5 0xFF 0x5A 0x00 0x81 before power-down and 0x01 0xFE 0x6D after it.
Vcmpp cmpp 0 pwl(0 0
+ 535.375n 0 535.425n {vdd} 541.625n {vdd} 541.675n 0 547.875n 0 547.925n {vdd}
+ 554.125n {vdd} 554.175n 0 566.625n 0 566.675n {vdd} 572.875n {vdd} 572.925n 0
+ 579.125n 0 579.175n {vdd}
+ 735.375n {vdd} 735.425n 0 741.625n 0 741.675n {vdd} 747.875n {vdd} 747.925n 0
+ 754.125n 0 754.175n {vdd} 766.625n {vdd} 766.675n 0 772.875n 0 772.925n {vdd}
+ 779.125n {vdd} 779.175n 0
+ 935.375n 0 935.425n {vdd} 941.625n {vdd} 941.675n 0 979.125n 0 979.175n {vdd}
+ 1947.875n {vdd} 1947.925n 0 1991.625n 0 1991.675n {vdd}
+ 2091.625n {vdd} 2091.675n 0
+ 2154.125n 0 2154.175n {vdd} 2166.625n {vdd} 2166.675n 0 2172.875n 0 2172.925n {vdd}
+ 2185.375n {vdd} 2185.425n 0 2191.625n 0 2191.675n {vdd})
Bcmpn cmpn 0 v = {vdd} - v(cmpp)

Xseq clk rst_n pd cmpp cmpn sample cmpclk clear share hdr_en disch
+ dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ code7 code6 code5 code4 code3 code2 code1 code0 code_valid ready kempas_seq

.control
tran 100p 2220n
set wr_singlescale
set wr_vecnames
wrdata seq_smoke.txt clk rst_n pd cmpp cmpn sample cmpclk clear share hdr_en disch
+ dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ code7 code6 code5 code4 code3 code2 code1 code0 code_valid ready
.endc
.end
