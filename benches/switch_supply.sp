festrimclock switch supply, loop gain, level against the supply and start-up

* SUPPLY AND ENABLE
* The DC values hold the core on for the operating points and the loop gain;
* the transient starts from power-down.
vsupply vdd 0 {vdd}
von_source on_source 0 dc {vdd} pwl 0 0 100n 0 101n {vdd}
voff_source off_source 0 dc 0 pwl 0 {vdd} 100n {vdd} 101n 0
ron on_source core_on 1k
roff off_source core_off 1k
vreference vref_source 0 {vref}
rreference vref_source vref 1k

* BIAS AND SUPPLY
xbias ibias_ota ibias_comp_a ibias_comp_b ibias_switch core_on core_off vdd 0 bias
rota_diode vdd ibias_ota 1k
rcomp_a_diode vdd ibias_comp_a 1k
rcomp_b_diode vdd ibias_comp_b 1k
xsupply vref sense vswitch ibias_switch core_on core_off vdd 0 switch_supply

* LOOP BREAK
* The sense input is fed back from vswitch at DC only and driven by the test
* signal in AC. The divider then loads the test source instead of vswitch, so
* an AC-coupled 1.45 MOhm stands in for it there.
lbreak vswitch sense 1meg
cinject sense inject 1
vinject inject 0 dc 0 ac 1
creplica vswitch replica 1
rreplica replica 0 1.45meg

* LOAD (the array's switch drivers at code 0, where every switch gate is driven)
vtop r_top 0 0.5
vtap tap_source 0 0.6
rtap tap_source vgate 1k
xresistor r_top vgate 0 0 0 0 0 0 0 vswitch 0 composite_resistor

.control
* LOOP GAIN
* Figures of an operating point are kept in shell variables, because every
* analysis opens a new plot.
op
let level = v(vswitch)
set level_nominal = "$&level"
ac dec 20 1k 100meg
let loop = -v(vswitch)/v(sense)
let loop_db = db(loop)
let loop_phase = 180*cph(loop)/pi
let unity = -1
let phase_at_unity = 0
meas ac unity when loop_db=0 fall=1
meas ac phase_at_unity find loop_phase at=unity
meas ac dc_gain find loop_db at=1k
if unity > 0
  let phase_margin_deg = 180 + phase_at_unity
  let unity_gain_mhz = unity/1e6
  echo "phase_margin_deg = $&phase_margin_deg"
  echo "unity_gain_mhz = $&unity_gain_mhz"
  echo "loop_gain_db = $&dc_gain"
else
  echo "error: the loop gain does not cross unity"
end

* LEVEL AGAINST THE SUPPLY
alter vsupply dc = 1.62
alter von_source dc = 1.62
op
let level = v(vswitch)
set level_low = "$&level"
alter vsupply dc = 1.98
alter von_source dc = 1.98
op
let level_change_mv = 1000*abs(v(vswitch) - $level_low)
echo "level_v = $level_nominal"
echo "level_change_mv = $&level_change_mv"

* START-UP
* The loop is closed again for the transient.
alter vsupply dc = {vdd}
alter von_source dc = {vdd}
alter lbreak = 1f
alter cinject = 1e-21
alter creplica = 1e-21
tran 1n 4u
let settled = -1
meas tran final avg v(vswitch) from=3.5u to=4u
let error = abs(v(vswitch)/final - 1)
meas tran settled when error=0.01 cross=LAST
if settled > 100n
  let settling_us = (settled - 100n)*1e6
  echo "settling_us = $&settling_us"
else
  echo "error: vswitch did not settle after enable"
end
.endc
.end
