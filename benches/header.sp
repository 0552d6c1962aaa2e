KEMPAS analog supply header: ramp, droop under conversions, gate at start, off current

* supply and header
Vdd vdd 0 {vdd}
XHDR vdd vdda 0 hdr_en disch kempas_header

* load on VDDA: comparator core and both sampling switches
XCORE vdda 0 cmpclk sample share clear topp topn outp outn clear_middle kempas_core
XSWP vdda 0 sample inp topp kempas_bootsw
XSWN vdda 0 sample inn topn kempas_bootsw

* Unequal loads on the outputs, so that the core's SR latch comes up resolved. A
* symmetric bench leaves it metastable until the first decision, drawing 68 uA at ff.
XCOP outp 0 cparasitic c=2f
XCON outn 0 cparasitic c=4f

* DAC arrays as plain 2.7 pF caps, bottom plates quiet
XCTP topp 0 cap_cmim w=42.4u l=42.4u
XCTN topn 0 cap_cmim w=42.4u l=42.4u

* inputs, 50 ohm, 0.5 V common mode
Vinp inp_src 0 sin(0.5 0.2 1.7meg)
Vinn inn_src 0 sin(0.5 -0.2 1.7meg)
Rinp inp_src inp 50
Rinn inn_src inn 50

* power sequence
* HDR_EN rises two cycles after DISCH falls, and conversions start 400 ns later at
* 418.75 ns. After two of them HDR_EN falls, and DISCH rises two cycles later for
* 500 ns of power-down.
Vdisch disch 0 pwl(0 {vdd} 6.25n {vdd} 6.35n 0 631.25n 0 631.35n {vdd})
Ven hdr_en 0 pwl(0 0 18.75n 0 18.85n {vdd} 618.75n {vdd} 618.85n 0)

* conversion controls, 6.25 ns cycles, 100 ns a conversion
* CMPCLK is the clock gated by a window that opens and closes while the clock is low
Vck ck 0 pulse(0 {vdd} 450n 50p 50p 3.075n 6.25n 24)
Vwin window 0 pulse(0 1 448.4375n 100p 100p 49.9n 100n 2)
Bcmp cmpclk 0 v = v(ck) * v(window)
Vsample sample 0 pulse(0 {vdd} 418.75n 100p 100p 31.15n 100n 2)
Vclear clear 0 pulse(0 {vdd} 500n 100p 100p 3.025n 100n 2)
Vshare share 0 pulse(0 {vdd} 506.25n 100p 100p 3.025n 100n 2)

* KLU, because the default solver stopped with timestep too small at random points
* in some corners, always at the header's enable_b node.
.option method=gear reltol=1e-4 klu
.control
save v(vdd) v(vdda) v(hdr_en) v(xhdr.gate) i(vdd)
tran 0.1n 1131.25n 0 2n
let supply = v(vdd)[0]
let half = supply / 2
let near = 0.98 * supply

meas tran en_rise when v(hdr_en)=$&half rise=1
meas tran vdda_up when v(vdda)=$&near rise=1
meas tran vdda_low min v(vdda) from=418.75n to=618.75n
meas tran supply_peak min i(vdd) from=18.75n to=418.75n
meas tran gate_start find v(xhdr.gate) at=418.75n
meas tran pd_current avg i(vdd) from=931.25n to=1131.25n

let ramp = 1e9 * (vdda_up - en_rise)
let droop = 1e3 * (supply - vdda_low)
let gate = 1e3 * gate_start
let off = -1e9 * pd_current
let inrush = -1e3 * supply_peak
echo "ramp_ns = $&ramp"
echo "vdda_droop_mv = $&droop"
echo "gate_mv_at_start = $&gate"
echo "pd_current_na = $&off"
echo "inrush_ma = $&inrush"
.endc
.end
