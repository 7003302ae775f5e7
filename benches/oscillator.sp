festrimclock oscillator at the nominal codes
.include $ROOT/spice/festrimclock_core.spice

* SUPPLIES AND PINS
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 1k
venable enable_source 0 pwl 0 0 10n 0 11n {vdd}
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

* QUALIFIER STAND-IN
* Low at t = 0 and raised 2 us after enable, once the loop has settled, so the
* core starts from enable low as in the macro and not from an operating point
* with gate_open already holding it on.
vlogic logic_source 0 pwl 0 0 2.01u 0 2.011u {vdd}
rgate_open logic_source gate_open_logic 1k
rclock_ready logic_source clock_ready_logic 1k

xdut vdd 0 vref enable f0 f1 f2 f3 f4 f5 f6 t0 t1 t2 t3 t4 clock_out clock_ready
+ clock_raw power_good gate_open_logic clock_ready_logic vdd_logic festrimclock_core
cload clock_out 0 0.5p
.csparam half={vdd/2}

* trtol=1: truncation error held 7 times tighter than the default, so a step
* cannot span the latch's regeneration (doc/notes/timestep.rst); KLU is about
* 30% quicker than the default solver on the whole circuit
.option trtol=1 klu
.control
save v(clock_out)
tran 2n 10u 0 1n
$ four whole periods from the third rising edge after the gate opens
meas tran rise_first when v(clock_out)=$&half rise=3
meas tran rise_last when v(clock_out)=$&half rise=7
meas tran fall_after when v(clock_out)=$&half td=$&rise_first fall=1
if rise_last > rise_first
  let period = (rise_last - rise_first)/4
  let freq_mhz = 1e-6/period
  let duty_pct = 100*(fall_after - rise_first)/period
  echo "freq_mhz = $&freq_mhz"
  echo "duty_pct = $&duty_pct"
else
  echo "error: fewer than seven rising edges on clock_out"
end
.endc
.end
