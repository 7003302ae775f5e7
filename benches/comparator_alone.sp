festrimclock comparator alone, delay and offset into one latch input

* SUPPLY AND CONTROLS
vsupply vdd 0 {vdd}
voff off_source 0 pwl 0 {vdd} 100n {vdd} 101n 0
roff off_source core_off 1k
von on_source 0 pwl 0 0 100n 0 101n {vdd}
ron on_source core_on 1k
ibias ibias 0 1.1u
* park is held high until the delay ramp starts, so the delay includes the
* wake-up. The offset run holds it low throughout.
vpark park_source 0 pwl 0 {vdd} 2u {vdd} 2.001u 0
rpark park_source park 1k

* INPUTS
* The ramp runs at 1 V/us through V1 for the delay, falls back, then creeps
* at 1 mV/us from 15 mV below V1 for the offset. The threshold comes through
* about the string's Thevenin resistance.
vramp ramp_source 0 pwl 0 0 2u 0 2.7u 0.7 3u 0.7 3.1u 0.485 4u 0.485 34u 0.515
rramp ramp_source inp 1k
vv1 v1_source 0 0.5
rv1 v1_source inn 20k
cv1 inn 0 1p

* COMPARATOR AND LATCH INPUT
xcompare inp inn out ibias park core_on core_off vdd 0 comparator
xload_n load out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xload_p load out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.csparam half={vdd/2}

.control
save v(inp) v(inn) v(out)

* DELAY AT 1 V/US
tran 0.1n 2.6u 0 0.2n
let t_cross = -1
let t_out = -1
let v_before = 1000
meas tran t_cross when v(inp)=v(inn) cross=1
meas tran v_before find v(out) at=2.4u
meas tran t_out when v(out)=$&half rise=1 td=2.4u
if v_before > half
  echo "error: out was not low before the ramp crossed V1"
else
  if t_cross > 1.9u and t_out > t_cross
    let delay_ns = 1e9*(t_out - t_cross)
    echo "delay_ns = $&delay_ns"
  else
    echo "error: out did not rise after the ramp crossed V1"
  end
end

* OFFSET AT 1 MV/US
alter @vpark[pwl] = [ 0 0 34u 0 ]
tran 1n 34u 0 20n
let difference = v(inp) - v(inn)
let t_trip = -1
let v_trip = -1
meas tran t_trip when v(out)=$&half rise=1 td=4u
meas tran v_trip find difference when v(out)=$&half rise=1 td=4u
if t_trip > 4u and v_trip > -1
  let offset_mv = 1000*v_trip
  echo "offset_mv = $&offset_mv"
else
  echo "error: out did not rise on the slow ramp"
end
.endc
.end
