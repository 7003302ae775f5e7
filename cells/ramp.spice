.subckt ramp follower_gate r_top ramp_a ramp_b q qb core_on core_off vdd vss

* FOLLOWER
xfollower cascode_gate follower_gate r_top vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ lvt keeps the OTA output below vdd - 0.3 V at the slow corner

* MIRROR REFERENCE
xmirror_ref ref_mid mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ 72 um2 for about 0.8% current match, lvt for headroom at 1.62 V
xcascode_ref mirror_gate cascode_gate ref_mid vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ wide, so its Vsg leaves the mirror device in saturation
xself_bias mirror_gate cascode_gate vss sky130_fd_pr__res_high_po w=1 l=306.8   $ 100 kOhm, 0.2 V of cascode bias at 2 uA

* COPY INTO RAMP A
xmirror_a a_mid mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ same as the reference, ratio 1
xcascode_a ramp_a cascode_gate a_mid vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ holds the copy drain while the ramp runs 0 to 0.5 V

* COPY INTO RAMP B
xmirror_b b_mid mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ same as the reference, ratio 1
xcascode_b ramp_b cascode_gate b_mid vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ holds the copy drain while the ramp runs 0 to 0.5 V

* RAMP RESET
xreset_a ramp_a q vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ empties 2 pF to under 1 mV within 20 ns
xreset_b ramp_b qb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as ramp A

* POWER-DOWN
xpark_ramp_a ramp_a core_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ both ramps at ground while off
xpark_ramp_b ramp_b core_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ both ramps at ground while off
xpark_mirror mirror_gate core_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ mirror off while off
xpark_cascode cascode_gate core_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ cascodes off while off

* WIRE LOAD ESTIMATE
cw_cascode_gate cascode_gate vss 5f
cw_mirror_gate mirror_gate vss 5f
cw_ref_mid ref_mid vss 2f
cw_a_mid a_mid vss 2f
cw_b_mid b_mid vss 2f
.ends
