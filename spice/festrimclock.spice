* The deck includes festrimclock_core.spice and one qualifier view beside
* this file: the d_cosim one in qualifier_cosim.spice, or a gate-level one.
.subckt festrimclock vdd vss vref enable f0 f1 f2 f3 f4 f5 f6 t0 t1 t2 t3 t4 clock_out clock_ready

xcore vdd vss vref enable f0 f1 f2 f3 f4 f5 f6 t0 t1 t2 t3 t4 clock_out clock_ready
+ clock_raw power_good gate_open_logic clock_ready_logic vdd_logic festrimclock_core
xqualifier clock_raw enable power_good clock_ready_logic gate_open_logic vdd_logic vss qualifier

.ends
