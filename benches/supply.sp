festrimclock supply current, running and powered down
.include $ROOT/spice/festrimclock_core.spice

* SUPPLIES AND PINS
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

* QUALIFIER STAND-IN
* Its outputs are high while enabled and fall half a period after enable, as
* the qualifier's gate does. A stand-in tied to vdd_logic would hold the core
* on through gate_open for ever.
vlogic logic_source 0 pwl 0 {vdd} 8.5u {vdd} 8.501u 0
rgate_open logic_source gate_open_logic 1k
rclock_ready logic_source clock_ready_logic 1k

xdut vdd 0 vref enable f0 f1 f2 f3 f4 f5 f6 t0 t1 t2 t3 t4 clock_out clock_ready
+ clock_raw power_good gate_open_logic clock_ready_logic vdd_logic festrimclock_core
cload clock_out 0 0.5p

.control
save i(vsupply) i(vreference)
tran 2n 14u
let current = -i(vsupply) - i(vreference)
meas tran active avg current from=4u to=8u
meas tran off avg current from=12u to=14u
let active_ua = active*1e6
let off_na = off*1e9
echo "active_ua = $&active_ua"
echo "off_na = $&off_na"
.endc
.end
