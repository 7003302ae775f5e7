.subckt power_switch enable gate_open_logic clock_ready_logic power_good core_on core_off gate_open clock_ready vdd_logic vdd vss

* CORE ENABLE (enable or gate_open)
xcore_n1 core_off enable vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum length, a 1 ns enable edge passes in well under 1 ns
xcore_n2 core_off gate_open vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same as xcore_n1
xcore_p1 core_stack enable vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ two in series, so twice as wide
xcore_p2 core_off gate_open core_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as xcore_p1
xon_n core_on core_off vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ drives every park gate of the core
xon_p core_on core_off vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ twice the NMOS for equal edges

* QUALIFIER HEADER
xheader vdd_logic core_off vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ hvt, so its off leakage stays in the nA range at 125 C
xdischarge vdd_logic core_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ empties the switched supply, so every wake-up starts from zero

* SUPPLY DETECTOR
xdetect_load detect vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ weak pull-up, no current while vdd_logic is at ground
xdetect_sense detect vdd_logic vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ wins once vdd_logic passes about 0.7 V
xsupply_up_n supply_up detect vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum, it only feeds the delay resistor
xsupply_up_p supply_up detect vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ long, so the trip point sits low

* RISING DELAY (about 330 ns)
* power_good is held low through the core start-up, because both comparators
* pulse at once there and clock_raw can glitch up to about 120 ns after enable.
* It still rises well before the first regular clock_raw edge, which comes
* about 0.5 us after enable at the fast corner.
xdelay_r supply_up delayed vss sky130_fd_pr__res_high_po w=1 l=615   $ 200 kOhm
xdelay_c vss delayed vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ gate capacitor, about 3 pF
xdelay_reset delayed detect vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ re-arms the delay within a few ns of a short enable low
xgood_n1 good_b delayed good_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ two in series at 1 um, enough for the inverter gates
xgood_n2 good_stack supply_up vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same as xgood_n1
xgood_p1 good_b delayed vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ parallel pull-ups at 1 um
xgood_p2 good_b supply_up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same as xgood_p1
xgood_inv_n power_good good_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ drives the bridge and both clamps, about 10 fF
xgood_inv_p power_good good_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ twice the NMOS for equal edges

* OUTPUT CLAMPS (logic output and power_good)
xgate_n1 gate_b gate_open_logic gate_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ two in series at 1 um, enough for the inverter gates
xgate_n2 gate_stack power_good vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same as xgate_n1
xgate_p1 gate_b gate_open_logic vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ parallel pull-ups at 1 um
xgate_p2 gate_b power_good vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same as xgate_p1
xgate_inv_n gate_open gate_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ drives the driver NAND and the enable NOR, about 10 fF
xgate_inv_p gate_open gate_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ twice the NMOS for equal edges
xready_n1 ready_b clock_ready_logic ready_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ two in series at 1 um, enough for the inverter gates
xready_n2 ready_stack power_good vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same as xready_n1
xready_p1 ready_b clock_ready_logic vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ parallel pull-ups at 1 um
xready_p2 ready_b power_good vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ same as xready_p1
xready_inv_n clock_ready ready_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ drives the output pin
xready_inv_p clock_ready ready_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ twice the NMOS for equal edges

* WIRE LOAD ESTIMATE
cw_core_off core_off vss 10f
cw_core_on core_on vss 20f
cw_vdd_logic vdd_logic vss 200f
cw_detect detect vss 1f
cw_clock_ready clock_ready vss 20f
.ends
