festrimclock bias start-up from the parked state

* SUPPLY AND ENABLE
vsupply vdd 0 {vdd}
von_source on_source 0 pwl 0 0 100n 0 101n {vdd}
voff_source off_source 0 pwl 0 {vdd} 100n {vdd} 101n 0
ron on_source core_on 1k
roff off_source core_off 1k

* LOADS (the diode inputs of the OTA, both comparators and the switch supply)
xdut ibias_ota ibias_comp_a ibias_comp_b ibias_switch core_on core_off vdd 0 bias
vsense_ota ota_diode ibias_ota 0
vsense_comp_a comp_a_diode ibias_comp_a 0
vsense_comp_b comp_b_diode ibias_comp_b 0
vsense_switch switch_diode ibias_switch 0
xload_ota ota_diode ota_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_comp_a comp_a_diode comp_a_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_comp_b comp_b_diode comp_b_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_switch switch_diode switch_diode vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
save i(vsense_ota) i(vsense_comp_a) i(vsense_comp_b)
* Steps of 1 ns integrate the diode loads' approach wrongly, and the current
* then creeps for microseconds after the gates have settled
* (doc/notes/crossings.rst); 0.1 ns agrees with 0.02 ns within 0.04 us.
tran 0.1n 4u 0 0.1n
let current = i(vsense_ota)
meas tran final avg current from=3.5u to=4u
if final > 0
  let error = abs(current/final - 1)
  meas tran settled when error=0.05 cross=LAST
  let startup_us = (settled - 100n)*1e6
  let final_ua = final*1e6
  echo "startup_us = $&startup_us"
  echo "final_ua = $&final_ua"
else
  echo "error: no bias current after enable"
end
.endc
.end
