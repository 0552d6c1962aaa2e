KEMPAS comparator decision time at the MSB common mode
* the core with both DACs as load and the residue nodes at 0.5 V, a large
* decision to set the latch, then 1 mV and 0.1 mV either way at 0.5 V
* CMPCLK stays high for 6.2 ns here, twice the converter's phase, so that a
* slow decision is still measured rather than lost at the reset

Vdd vdda 0 {vdd}
Vref vref 0 {vref}
Vck ck 0 pulse(0 {vdd} 2n 50p 50p 6.2n 12.5n)
Vlow low 0 0
Vtp tp_src 0 pwl(0 0.48 10n 0.48 10.1n 0.5005 22.5n 0.5005 22.6n 0.4995
+ 35n 0.4995 35.1n 0.50005 47.5n 0.50005 47.6n 0.49995)
Vtn tn_src 0 0.5
Rtp tp_src topp 100
Rtn tn_src topn 100
XDP topp vref vref vref vref vref vref vref 0 0 0 0 0 0 0 vref 0 kempas_cdac
XDN topn vref vref vref vref vref vref vref 0 0 0 0 0 0 0 vref 0 kempas_cdac
XC vdda 0 ck low low topp topn outp outn kempas_core
.ic v(xc.resp)=0.5 v(xc.resn)=0.5 v(xc.middle)=0.5

.option method=gear reltol=1e-4
.control
tran 10p 59n
let half = vecmax(v(vdda)) / 2
meas tran rise_p trig v(ck) val=$&half rise=2 targ v(outp) val=$&half rise=1 td=14n
meas tran rise_n trig v(ck) val=$&half rise=3 targ v(outn) val=$&half rise=1 td=26.5n
meas tran fine_p trig v(ck) val=$&half rise=4 targ v(outp) val=$&half rise=1 td=39n
meas tran fine_n trig v(ck) val=$&half rise=5 targ v(outn) val=$&half rise=1 td=51.5n
let worst = 1e9 * max(rise_p, rise_n)
echo "msb_decision_ns = $&worst"
let fine = 1e9 * max(fine_p, fine_n)
echo "fine_decision_ns = $&fine"
.endc
.end
