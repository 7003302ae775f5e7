.subckt qualifier clock_raw enable power_good clock_ready_logic gate_open_logic vdd_logic vss

* INPUT BRIDGES
* Both thresholds sit at mid-rail, so the bridge never passes an unknown. With
* a band between them a slow edge reaches Icarus as 0, x, 1, which is two
* posedge events and advances the ready count twice.
ainputs [%vd(clock_raw vss) %vd(enable vss) %vd(power_good vss)] [clock_raw_d enable_d power_good_d] qualifier_inputs
.model qualifier_inputs adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)

* WAKE-UP QUALIFIER RTL
* The vectors follow the module's port list. ngspice lowers the case of
* sim_args and leaves $ROOT as it is, so this file is never included directly.
* The wakeup bench writes a copy that points at its own .vvp by a relative
* path, and a hand run includes the copy that make writes to
* build/qualifier_cosim.spice.
aqualifier [clock_raw_d enable_d power_good_d] [clock_ready_d gate_open_d] qualifier_rtl
.model qualifier_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/wakeup_qualifier.vvp"] delay=10p)

* OUTPUT DRIVERS
* A dac_bridge has fixed levels referred to ground, so it drives a 0 to 1 V
* level and a B-source scales that by the logic supply.
aoutputs [clock_ready_d gate_open_d] [clock_ready_level gate_open_level] qualifier_outputs
.model qualifier_outputs dac_bridge(out_low=0 out_high=1 t_rise=100p t_fall=100p)
bclock_ready clock_ready_logic vss v=v(vdd_logic,vss)*v(clock_ready_level)
bgate_open gate_open_logic vss v=v(vdd_logic,vss)*v(gate_open_level)

.ends qualifier
