festrimclock comparator delay and offset into the latch

* SUPPLY AND CONTROLS
vsupply vdd 0 {vdd}
voff off_source 0 pwl 0 {vdd} 100n {vdd} 101n 0
roff off_source core_off 1k
von on_source 0 pwl 0 0 100n 0 101n {vdd}
ron on_source core_on 1k

* INPUTS
* Ramp A runs at 1 V/us through V1 for the delay, falls back, then creeps at
* 1 mV/us from 15 mV below V1 for the offset. Ramp B stays at ground.
vramp ramp_source 0 pwl 0 0 2u 0 2.7u 0.7 3u 0.7 3.1u 0.485 4u 0.485 34u 0.515
rramp ramp_source inp 1k
vv1 v1_source 0 0.5
rv1 v1_source inn 1k
rramp_b 0 ramp_b 1k

* BIAS AND COMPARATORS
xbias ibias_ota ibias_comp_a ibias_comp_b ibias_switch core_on core_off vdd 0 bias
rota_diode vdd ibias_ota 1k
rswitch_diode vdd ibias_switch 1k
* Each comparator is parked by the latch output that holds its own ramp
xcompare_a inp inn set ibias_comp_a q core_on core_off vdd 0 comparator
xcompare_b ramp_b inn reset ibias_comp_b qb core_on core_off vdd 0 comparator

* LATCH AND ITS LOAD
* The clear is held until the bias has settled, so that a start-up glitch of
* either comparator can't leave the latch set before ramp A crosses. It is
* pulsed again after the fast crossing, because q parks comparator A once it
* has tripped, and the slow ramp needs it awake.
vclear clear_source 0 pwl 0 {vdd} 1.5u {vdd} 1.501u 0 3u 0 3.001u {vdd} 3.5u {vdd} 3.501u 0
rclear clear_source clear 1k
xlatch set reset clear q qb vdd 0 sr_latch
rgate_open vdd gate_open 1k
xdriver q gate_open clock_out vdd 0 clock_driver
cload clock_out 0 0.5p
xreset_a_gate 0 q 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ gate of the ramp A reset switch
xreset_b_gate 0 qb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ gate of the ramp B reset switch
.csparam half={vdd/2}

* KLU is quicker than the default solver here, with the same results
.option klu

.control
save v(inp) v(inn) v(set) v(q)

* DELAY AT 1 V/US
tran 0.1n 2.6u 0 0.2n
let t_cross = -1
let t_toggle = -1
meas tran t_cross when v(inp)=v(inn) cross=1
meas tran t_toggle when v(q)=$&half rise=1
if t_cross > 1.9u and t_toggle > t_cross
  let delay_ns = 1e9*(t_toggle - t_cross)
  echo "delay_ns = $&delay_ns"
else
  echo "error: the latch did not toggle after ramp A crossed V1"
end

* OFFSET AT 1 MV/US
* The trip is read on q, because set is only a pulse of about 1 ns. q parks
* comparator A as soon as the latch has toggled, and a 20 ns step can miss it.
* The input difference is taken 20 ns earlier (20 uV of ramp), before the
* parking of A kicks inp and inn.
tran 1n 34u 0 20n
let difference = v(inp) - v(inn)
let t_trip = -1
let v_trip = -1
meas tran t_trip when v(q)=$&half rise=1 td=4u
let t_before = t_trip - 20n
meas tran v_trip find difference at=$&t_before
if t_trip > 4u and v_trip > -1
  let offset_mv = 1000*v_trip
  echo "offset_mv = $&offset_mv"
else
  echo "error: the comparator did not trip on the slow ramp"
end
.endc
.end
