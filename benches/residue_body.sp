* stored error, share, then one decision at a chosen top-plate input
* top plates driven through bench switches; DAC bottom plates grounded

Vdd vdda 0 {vdd}
Vsa sa 0 pwl(0 1 4n 1 4.1n 0)
Vcl cl 0 pwl(0 0 5n 0 5.1n {vdd} 7n {vdd} 7.1n 0)
Vsh sh 0 pwl(0 0 8n 0 8.1n {vdd} 11n {vdd} 11.1n 0)
Vsb sb 0 pwl(0 0 11.5n 0 11.6n 1 15.5n 1 15.6n 0)
Vre re 0 dc 0
Vck ck 0 pwl(0 0 17n 0 17.05n {vdd} 20.1n {vdd} 20.15n 0)

Vep ep 0 dc 0
Ven en 0 dc 0
Vxp xp 0 dc 0
Vxn xn 0 dc 0
S1 ep topp sa 0 benchsw
S2 en topn sa 0 benchsw
S3 xp topp sb 0 benchsw
S4 xn topn sb 0 benchsw
.model benchsw sw vt=0.5 vh=0.1 ron=100 roff=1e12

XDP topp 0 0 0 0 0 0 0 0 0 kempas_cdac
XDN topn 0 0 0 0 0 0 0 0 0 kempas_cdac
XC vdda 0 ck re sh cl topp topn outp outn kempas_core
