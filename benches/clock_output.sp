festrimclock clock_out edges into 0.5 pF

* SUPPLY AND INPUTS
* clock_raw comes from the latch, whose edges are about 1 ns long; the gate
* is open, as after clock_ready.
vsupply vdd 0 {vdd}
vraw raw_source 0 pulse 0 {vdd} 100n 1n 1n 499n 1u
rraw raw_source clock_raw 1k
vgate gate_source 0 {vdd}
rgate gate_source gate_open 1k

xdut clock_raw gate_open clock_out vdd 0 clock_driver
cload clock_out 0 0.5p
.csparam low={0.1*vdd}
.csparam high={0.9*vdd}

.control
save v(clock_out)
tran 0.01n 1.2u 0 0.02n
meas tran rise_start when v(clock_out)=$&low rise=1
meas tran rise_end when v(clock_out)=$&high rise=1
meas tran fall_start when v(clock_out)=$&high fall=1
meas tran fall_end when v(clock_out)=$&low fall=1
meas tran level_high find v(clock_out) at=500n
meas tran level_low find v(clock_out) at=1100n
let rise_ns = (rise_end - rise_start)*1e9
let fall_ns = (fall_end - fall_start)*1e9
let high_v = level_high
let low_mv = level_low*1e3
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "high_v = $&high_v"
echo "low_mv = $&low_mv"
.endc
.end
