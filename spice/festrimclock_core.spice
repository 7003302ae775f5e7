.subckt festrimclock_core vdd vss vref enable f0 f1 f2 f3 f4 f5 f6 t0 t1 t2 t3 t4 clock_out clock_ready
+ clock_raw power_good gate_open_logic clock_ready_logic vdd_logic

* REFERENCE AND LOOP
xtap vref v1 vgate t0 t1 t2 t3 t4 core_on core_off vdd vss tap_string
xbias ibias_ota ibias_comp_a ibias_comp_b ibias_switch core_on core_off vdd vss bias
xswitch_supply vref vswitch vswitch ibias_switch core_on core_off vdd vss switch_supply
xota v1 r_top follower_gate ibias_ota core_on core_off vdd vss ota
xresistor r_top vgate f0 f1 f2 f3 f4 f5 f6 vswitch vss composite_resistor

* RAMPS
xramp follower_gate r_top ramp_a ramp_b clock_raw clock_raw_b core_on latch_clear vdd vss ramp
xcapacitor ramp_a ramp_b vss ramp_capacitor
xcompare_a ramp_a v1 set ibias_comp_a clock_raw core_on core_off vdd vss comparator
xcompare_b ramp_b v1 reset ibias_comp_b clock_raw_b core_on core_off vdd vss comparator
xlatch set reset latch_clear clock_raw clock_raw_b vdd vss sr_latch

* OUTPUT AND SEQUENCING
xdriver clock_raw gate_open clock_out vdd vss clock_driver
xswitch enable gate_open_logic clock_ready_logic power_good core_on core_off gate_open clock_ready latch_clear vdd_logic vdd vss
+ power_switch
.ends
