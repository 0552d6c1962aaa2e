KEMPAS comparator decision time at the MSB common mode
* The core with both DACs as load and the residue nodes at 0.5 V. A large
* decision sets the latch the other way, then the input steps to 1 mV either
* way (the MSB) or to 0.05 mV past the comparator's own threshold either way
* (the fine decision, 0.1 mV wide).
* The drawn core has a systematic offset of some hundred uV, more than the
* 0.1 mV it must resolve, so each threshold is found first by bisection after
* a large decision of the same sign as in the timed run.
* CMPCLK stays high for 6.2 ns here, twice the converter's phase, so that a
* slow decision is still measured rather than lost at the reset.

.param big=-20m step=0
Vdd vdda 0 {vdd}
Vref vref 0 {vref}
Vck ck 0 pulse(0 {vdd} 2n 50p 50p 6.2n 12.5n)
Vlow low 0 0
* SAMPLE falls at 0.1 ns, so that the core joins its main pair's gates to the
* top plates before the first clock edge, as after a conversion's sampling
Vsample sample 0 pwl(0 {vdd} 0.1n {vdd} 0.2n 0)
Vtp tp_src 0 pwl(0 {0.5+big} 10n {0.5+big} 10.1n {0.5+step} 21n {0.5+step})
Vtn tn_src 0 0.5
Rtp tp_src topp 100
Rtn tn_src topn 100
XDP topp vref vref vref vref vref vref vref 0 0 0 0 0 0 0 vref 0 kempas_cdac
XDN topn vref vref vref vref vref vref vref 0 0 0 0 0 0 0 vref 0 kempas_cdac
XC vdda 0 ck sample low low topp topn outp outn clear_middle kempas_core
.ic v(xc.resp)=0.5 v(xc.resn)=0.5 v(clear_middle)=0.5
.nodeset v(xc.ref)=0.5

.option method=gear reltol=1e-4
* Every transient takes steps of at most 20 ps. Against the 10 ps that the
* print step gave before, the decision times at slow_cold moved by 5 and 9 ps
* and the run took about half the time.
.control
* Results are kept in shell variables, since each run makes a new plot and
* hides the vectors of the one before. The second clock edge, at 14.5 ns,
* makes the decision that counts; the outputs are read at 20.5 ns, just
* before the clock falls, when the SR latch holds what was decided.

* threshold after a large decision for N, then for P
foreach big -20m 20m
  alterparam big = $big
  set low = -2m
  set high = 2m
  repeat 9
    let mid = ($low + $high) / 2
    set mid = "$&mid"
    alterparam step = $mid
    reset
    tran 10p 20.5n 0 20p
    let final = v(outp)[length(v(outp)) - 1] - v(outn)[length(v(outn)) - 1]
    if final > 0
      set high = $mid
    else
      set low = $mid
    end
  end
  let trip = ($low + $high) / 2
  if $big < 0
    set trip_n = "$&trip"
  else
    set trip_p = "$&trip"
  end
end

* timed decisions: 1 mV either way, then 0.05 mV past each threshold
alterparam big = -20m
alterparam step = 1m
reset
tran 10p 20.7n 0 20p
let half = vecmax(v(vdda)) / 2
meas tran rise_p trig v(ck) val=$&half rise=2 targ v(outp) val=$&half rise=1 td=14n
set msb_p = "$&rise_p"

alterparam big = 20m
alterparam step = -1m
reset
tran 10p 20.7n 0 20p
let half = vecmax(v(vdda)) / 2
meas tran rise_n trig v(ck) val=$&half rise=2 targ v(outn) val=$&half rise=1 td=14n
set msb_n = "$&rise_n"

let over = $trip_n + 50u
set over = "$&over"
alterparam big = -20m
alterparam step = $over
reset
tran 10p 20.7n 0 20p
let half = vecmax(v(vdda)) / 2
meas tran fine_p trig v(ck) val=$&half rise=2 targ v(outp) val=$&half rise=1 td=14n
set fine_p = "$&fine_p"

let over = $trip_p - 50u
set over = "$&over"
alterparam big = 20m
alterparam step = $over
reset
tran 10p 20.7n 0 20p
let half = vecmax(v(vdda)) / 2
meas tran fine_n trig v(ck) val=$&half rise=2 targ v(outn) val=$&half rise=1 td=14n
set fine_n = "$&fine_n"

let worst = 1e9 * max($msb_p, $msb_n)
echo "msb_decision_ns = $&worst"
let fine = 1e9 * max($fine_p, $fine_n)
echo "fine_decision_ns = $&fine"
let offset = 1e6 * $trip_n
echo "offset_uv = $&offset"
let hysteresis = 1e6 * ($trip_p - $trip_n)
echo "hysteresis_uv = $&hysteresis"
.endc
.end
