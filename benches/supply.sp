festrimclock supply current, running and powered down
.include $ROOT/spice/festrimclock_core.spice
.include $ROOT/build/qualifier_gates.spice
.include $ROOT/spice/festrimclock.spice

* SUPPLIES AND PINS
* The macro starts from enable low. The qualifier is the gate-level netlist on
* the kit's cell SPICE behind its header, so its leakage is in the off figure.
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 1k
venable enable_source 0 pwl 0 0 10n 0 11n {vdd} 8u {vdd} 8.001u 0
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

xdut vdd 0 vref enable f0 f1 f2 f3 f4 f5 f6 t0 t1 t2 t3 t4 clock_out clock_ready festrimclock
cload clock_out 0 0.5p
cready clock_ready 0 50f
.csparam half={vdd/2}

* trtol=1: truncation error held 7 times tighter than the default, so a step
* cannot span the latch's regeneration (doc/notes/timestep.rst); KLU is about
* 30% quicker than the default solver on the whole circuit
.option trtol=1 klu
.control
save i(vsupply) i(vreference) v(clock_ready) v(clock_out) v(xdut.vdd_logic)
tran 2n 14u 0 0.5n
let current = -i(vsupply) - i(vreference)

$ running once clock_ready is up, and off after the last phase and the qualifier supply have gone
meas tran ready_at when v(clock_ready)=$&half rise=1
meas tran stopped_at when v(clock_out)=$&half fall=LAST
meas tran logic_left find v(xdut.vdd_logic) at=12u
if ready_at < 5u
  meas tran active avg current from=5u to=8u
  let active_ua = active*1e6
  echo "active_ua = $&active_ua"
else
  echo "error: clock_ready not up by 5 us"
end
if stopped_at < 10u
  meas tran off avg current from=12u to=14u
  let off_na = off*1e9
  echo "off_na = $&off_na"
else
  echo "error: clock_out still running 2 us after enable fell"
end
.endc
.end
