.subckt bias ibias_ota ibias_comp_a ibias_comp_b core_on core_off vdd vss

* BETA MULTIPLIER
xdiode ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ long, so the copies match at low Vds
xwide1 pgate ngate source vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ four units, K = 4
xwide2 pgate ngate source vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwide3 pgate ngate source vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwide4 pgate ngate source vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdegeneration source vss vss sky130_fd_pr__res_high_po w=1 l=200   $ sets 1 uA per branch
xpmos_ref pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ lvt for headroom at 1.62 V
xpmos_copy ngate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* START-UP
xstart_load kick core_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ weak, about 0.2 uA while running
xstart_sense kick ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ pulls kick low once ngate is up
xstart_kick pgate kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ draws current through the PMOS diode from zero

* OUTPUT SINKS
xsink_ota ibias_ota ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 1 uA into the OTA diode
xsink_comp_a ibias_comp_a ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 1 uA into comparator A
xsink_comp_b ibias_comp_b ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 1 uA into comparator B

* POWER-DOWN
xpark_ngate ngate core_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpark_pgate pgate core_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpark_kick kick core_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOAD ESTIMATE
cw_ngate ngate vss 8f
cw_pgate pgate vss 4f
cw_source source vss 2f
cw_kick kick vss 1f
.ends
