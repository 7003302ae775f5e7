.subckt ramp_capacitor ramp_a ramp_b vss

* RAMP A (7 units of 10 um by 10 um)
xunit_a0 ramp_a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ 1.4 pF with the comparator input makes R C + t_d = 500 ns
xunit_a1 ramp_a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xunit_a2 ramp_a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xunit_a3 ramp_a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xunit_a4 ramp_a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xunit_a5 ramp_a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xunit_a6 ramp_a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* RAMP B (the same units)
xunit_b0 ramp_b vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xunit_b1 ramp_b vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xunit_b2 ramp_b vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xunit_b3 ramp_b vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xunit_b4 ramp_b vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xunit_b5 ramp_b vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xunit_b6 ramp_b vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* WIRE LOAD ESTIMATE
cw_ramp_a ramp_a vss 20f
cw_ramp_b ramp_b vss 20f
.ends
