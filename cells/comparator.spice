.subckt comparator inp inn out ibias core_on core_off vdd vss

* BIAS MIRROR
xdiode ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 1 uA unit
xpark_ibias ibias core_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TAIL (8 UNITS)
xtail1 tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 8 uA, delay falls as the square root of the tail current
xtail2 tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail3 tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail4 tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail5 tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail6 tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail7 tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail8 tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT PAIR
* The ramp drives the diode side, so the first node rises at the crossing and
* the lvt gain device turns on hard.
xinp mirror inp tail tail sky130_fd_pr__pfet_01v8_lvt w=30 l=3.3 ad=8.7 as=8.7 pd=60.58 ps=60.58   $ 100 um2 for offset, wide for weak inversion
xinn first_drain inn tail tail sky130_fd_pr__pfet_01v8_lvt w=30 l=3.3 ad=8.7 as=8.7 pd=60.58 ps=60.58
xcascode first vss first_drain tail sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ hides the wide drain from the first node

* MIRROR LOAD
xmirror_diode mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 16 um2, its offset share below 1 mV
xmirror_out first mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* FIRST NODE CLAMP
xclamp_ref_p clamp_gate ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp_ref_n clamp_gate clamp_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ long, so Vgs is about 1 V
xclamp vdd clamp_gate first vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ keeps the first node out of the rail below the trip

* GAIN STAGE
xgain second first vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ lvt, so it trips about 0.3 V above the clamp
xgain_load1 second ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 2 uA pull-up
xgain_load2 second ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT INVERTER
xinv_n out second vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.52 ps=2.52
xinv_p out second vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.04 ps=4.04

* POWER-DOWN
xpark_first first core_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpark_mirror mirror core_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpark_clamp clamp_gate core_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpark_second second core_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ output low while off

* WIRE LOAD ESTIMATE
cw_tail tail vss 3f
cw_first_drain first_drain vss 2f
cw_first first vss 3f
cw_mirror mirror vss 3f
cw_second second vss 2f
cw_out out vss 3f
.ends
