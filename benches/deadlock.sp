festrimclock core started with both ramps at the rail and both latch outputs low
.include $ROOT/spice/festrimclock_core.spice

* SUPPLIES AND PINS
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 1k
venable enable_source 0 {vdd}
renable enable_source enable 1k

* CODES (frequency 51, tap 12)
vhigh code_high 0 {vdd}
rf0 code_high f0 1k
rf1 code_high f1 1k
rf2 0 f2 1k
rf3 0 f3 1k
rf4 code_high f4 1k
rf5 code_high f5 1k
rf6 0 f6 1k
rt0 0 t0 1k
rt1 0 t1 1k
rt2 code_high t2 1k
rt3 code_high t3 1k
rt4 0 t4 1k

* QUALIFIER STAND-IN (outputs high, as after wake-up)
rgate_open vdd_logic gate_open_logic 1k
rclock_ready vdd_logic clock_ready_logic 1k

xdut vdd 0 vref enable f0 f1 f2 f3 f4 f5 f6 t0 t1 t2 t3 t4 clock_out clock_ready
+ clock_raw power_good gate_open_logic clock_ready_logic vdd_logic festrimclock_core
cload clock_out 0 0.5p

* DEAD STATE
* Both comparators high and neither ramp reset. The operating point is solved
* with these nodes held, and the transient then releases them.
.ic v(xdut.ramp_a)={vdd} v(xdut.ramp_b)={vdd} v(clock_raw)=0 v(xdut.clock_raw_b)=0
.csparam half={vdd/2}

* trtol=1: truncation error held 7 times tighter than the default, so a step
* cannot span the latch's regeneration (doc/notes/timestep.rst); KLU is about
* 30% quicker than the default solver on the whole circuit
.option trtol=1 klu
.control
save v(clock_raw) v(xdut.ramp_a) v(xdut.ramp_b) v(power_good)
tran 2n 6u 0 1n
meas tran good_at_start find v(power_good) at=0
meas tran ramp_a_start find v(xdut.ramp_a) at=0
meas tran ramp_b_start find v(xdut.ramp_b) at=0
if ramp_a_start > $&half & ramp_b_start > $&half & good_at_start > $&half
  $ rising clock_raw edges after the first microsecond
  let high = v(clock_raw) gt $&half
  let count = length(high)
  let late = time[1,count-1] gt 1u
  let step = (high[1,count-1] - high[0,count-2]) * late
  let periods = mean(step gt 0.5) * (count - 1)
  echo "periods = $&periods"
else
  echo "error: the run did not start in the dead state"
end
.endc
.end
