KEMPAS comparator decision time at the MSB common mode
* the core with both DACs as load, 1 mV either way at 0.5 V common mode,
* after a large negative decision that sets the SR latch

Vdd vdda 0 {vdd}
Vck ck 0 pulse(0 {vdd} 2n 50p 50p 3.075n 6.25n)
Vlow low 0 0
Vtp tp_src 0 pwl(0 0.48 4n 0.48 4.1n 0.5005 10n 0.5005 10.1n 0.4995)
Vtn tn_src 0 0.5
Rtp tp_src topp 100
Rtn tn_src topn 100
XDP topp 0 0 0 0 0 0 0 0 0 kempas_cdac
XDN topn 0 0 0 0 0 0 0 0 0 kempas_cdac
XC vdda 0 ck low low low topp topn outp outn kempas_core

.option method=gear reltol=1e-4
.control
tran 10p 18n
let half = vecmax(v(vdda)) / 2
meas tran rise_p trig v(ck) val=$&half rise=2 targ v(outp) val=$&half rise=1 td=8n
meas tran rise_n trig v(ck) val=$&half rise=3 targ v(outn) val=$&half rise=1 td=14n
let worst = 1e9 * max(rise_p, rise_n)
echo "msb_decision_ns = $&worst"
.endc
.end
