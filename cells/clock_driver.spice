.subckt clock_driver clock_raw gate_open clock_out vdd vss

* GATE (NAND2)
xnand_n1 gated_b clock_raw nand_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_n2 nand_stack gate_open vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_p1 gated_b clock_raw vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_p2 gated_b gate_open vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TAPERED DRIVER (fan-out about 4 per stage into 0.5 pF)
xstage1_n gated gated_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstage1_p gated gated_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstage2_n driven_b gated vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstage2_p driven_b gated vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xstage3_n clock_out driven_b vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ under 1 ns edges into 0.5 pF
xstage3_p clock_out driven_b vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58

* WIRE LOAD ESTIMATE
cw_gated_b gated_b vss 2f
cw_gated gated vss 3f
cw_driven_b driven_b vss 5f
cw_clock_out clock_out vss 20f
.ends
