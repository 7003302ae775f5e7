.subckt ota inp inn out ibias core_on core_off vdd vss

* BIAS MIRROR
xdiode ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit of every PMOS source
xpark_ibias ibias core_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TAIL, 3 UNITS
xtail1 tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2 tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail3 tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT PAIR
xinp first inp tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ 160 um2 for 1.2 mV offset sigma
xinn mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ 160 um2 for 1.2 mV offset sigma

* MIRROR LOAD
xmirror_diode mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ long, so its share of the offset stays small
xmirror_out first mirror vss vss sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58

* SECOND STAGE
xstage1 out first vss vss sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ four mirror units at the same current density
xstage2 out first vss vss sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
xstage3 out first vss vss sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
xstage4 out first vss vss sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
xload1 out ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload2 out ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload3 out ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload4 out ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload5 out ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload6 out ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* COMPENSATION
xnull first zero vss sky130_fd_pr__res_high_po w=1 l=60   $ about 1/gm of the second stage
xmiller zero out sky130_fd_pr__cap_mim_m3_1 w=22 l=22   $ 1 pF for 2 MHz unity gain

* POWER-DOWN CLAMPS
xpark_first first core_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpark_mirror mirror core_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpark_out out core_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOADS
cw_tail tail vss 3.5f
cw_first first vss 5.5f
cw_mirror mirror vss 4.5f
cw_zero zero vss 2f

.ends ota
