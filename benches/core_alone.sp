KEMPAS comparator core alone: decision time at 0.1 mV
* One DAC side of cap_cmim (2.70 pF) on each top plate, driven through 100 ohm,
* and the residue nodes at 0.5 V. A large decision sets the SR latch, then the
* input steps to 0.05 mV past the comparator's own threshold, either way.
* The drawn core has a systematic offset of some hundred uV, far more than the
* 0.1 mV it must resolve, so each threshold is found first by bisection, after
* a large decision of the same sign as in the timed run.

.param big=-20m step=0
Vdd vdda 0 {vdd}
Vck ck 0 pulse(0 {vdd} 2n 50p 50p 3.075n 6.25n)
Vlow low 0 0
* SAMPLE falls at 0.1 ns, so that the core joins its main pair's gates to the
* top plates before the first clock edge, as after a conversion's sampling
Vsample sample 0 pwl(0 {vdd} 0.1n {vdd} 0.2n 0)
Vtp tp_src 0 pwl(0 {0.5+big} 4n {0.5+big} 4.1n {0.5+step} 12n {0.5+step})
Vtn tn_src 0 0.5
Rtp tp_src topp 100
Rtn tn_src topn 100

* four 21.2 um squares a side, as much as 256 units of 2.6 x 2.6 um with their perimeter
XLP1 topp 0 cap_cmim w=21.2u l=21.2u
XLP2 topp 0 cap_cmim w=21.2u l=21.2u
XLP3 topp 0 cap_cmim w=21.2u l=21.2u
XLP4 topp 0 cap_cmim w=21.2u l=21.2u
XLN1 topn 0 cap_cmim w=21.2u l=21.2u
XLN2 topn 0 cap_cmim w=21.2u l=21.2u
XLN3 topn 0 cap_cmim w=21.2u l=21.2u
XLN4 topn 0 cap_cmim w=21.2u l=21.2u

XC vdda 0 ck sample low low topp topn outp outn clear_middle kempas_core
.ic v(xc.resp)=0.5 v(xc.resn)=0.5

* The node between the two halves of the clear switch floats while CLEAR is
* low. Without this hint the operating point of the extracted core fails at
* slow_cold, and the transient that stands in for it drops the .ic above.
.nodeset v(clear_middle)=0.1

.option method=gear reltol=1e-4
* Every transient takes steps of at most 20 ps. Against the 10 ps that the
* print step gave before, the decision times moved by 8 ps at slow_cold and
* under 1 ps at fast_hot, the offsets not at all, and the run took a third
* less.
.control
* Results are kept in shell variables, since each run makes a new plot and
* hides the vectors of the one before.

* Threshold after a large decision for N, then for P: the second clock edge decides P
* above it. The outputs are read just before the clock falls, when the SR
* latch holds whatever the comparator decided within the phase.
foreach big -20m 20m
  alterparam big = $big
  set low = -3m
  set high = 3m
  repeat 10
    let mid = ($low + $high) / 2
    set mid = "$&mid"
    alterparam step = $mid
    reset
    tran 10p 11.3n 0 20p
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

* timed decisions 0.05 mV past each threshold
let over = $trip_n + 50u
set over = "$&over"
alterparam big = -20m
alterparam step = $over
reset
tran 10p 11.5n 0 20p
let half = vecmax(v(vdda)) / 2
meas tran rise_p trig v(ck) val=$&half rise=2 targ v(outp) val=$&half rise=1 td=8n
set delay_p = "$&rise_p"
let over = $trip_p - 50u
set over = "$&over"
alterparam big = 20m
alterparam step = $over
reset
tran 10p 11.5n 0 20p
let half = vecmax(v(vdda)) / 2
meas tran rise_n trig v(ck) val=$&half rise=2 targ v(outn) val=$&half rise=1 td=8n
set delay_n = "$&rise_n"

let worst = 1e9 * max($delay_p, $delay_n)
echo "core_decision_ns = $&worst"
let offset = 1e6 * $trip_n
echo "core_offset_uv = $&offset"
let hysteresis = 1e6 * ($trip_p - $trip_n)
echo "core_hysteresis_uv = $&hysteresis"
.endc
.end
