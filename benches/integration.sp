festrimclock integration: the xschem testbench around the macro symbol, tt

* MODELS AND VIEWS
* Paths are relative to this deck. The leaves are their schematic netlists,
* the qualifier is its d_cosim view, and the testbench is the netlist that
* xschem makes from cells/festrimclock_tb.sch.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/cells/tap_string.spice
.include ../build/cells/bias.spice
.include ../build/cells/ota.spice
.include ../build/cells/composite_resistor.spice
.include ../build/cells/ramp.spice
.include ../build/cells/ramp_capacitor.spice
.include ../build/cells/comparator.spice
.include ../build/cells/sr_latch.spice
.include ../build/cells/clock_driver.spice
.include ../build/cells/power_switch.spice
.include ../spice/festrimclock_core.spice
.include ../build/qualifier_cosim.spice
.include ../spice/festrimclock.spice
.include ../build/integration/festrimclock_tb.spice
.temp 27

* trtol=1 and KLU, as in the whole-circuit benches (doc/notes/timestep.rst)
.option trtol=1 klu

* The d_cosim shim can report a time reversal of a few ps when ngspice cuts a
* step after a qualifier event. The run goes on correctly, as in the wakeup
* bench, which accepts such slips up to its own limit.

.control
set num_threads=1
set norefvalue
save v(enable) v(clock_ready) v(clock_out)
tran 2n 10u 0 1n
let ready_at = -1
let first_edge = -1
let fourth_edge = -1
meas tran ready_at when v(clock_ready)=0.9 rise=1
meas tran first_edge when v(clock_out)=0.9 rise=1
meas tran fourth_edge when v(clock_out)=0.9 rise=4
if ready_at > 1u and first_edge > ready_at and fourth_edge > first_edge
  let ready_us = 1e6 * (ready_at - 1u)
  let period_ns = 1e9 * (fourth_edge - first_edge) / 3
  echo "ready_us = $&ready_us"
  echo "period_ns = $&period_ns"
else
  echo "error: clock_ready did not rise after enable, or clock_out gave fewer than four edges after it"
end
wrdata integration.txt v(enable) v(clock_ready) v(clock_out)
.endc
.end
