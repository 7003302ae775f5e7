v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -440 -300 0 0 {name=p1 lab=follower_gate}
C {iopin.sym} -440 -260 0 0 {name=p2 lab=r_top}
C {iopin.sym} -440 -220 0 0 {name=p3 lab=ramp_a}
C {iopin.sym} -440 -180 0 0 {name=p4 lab=ramp_b}
C {ipin.sym} -440 -140 0 0 {name=p5 lab=q}
C {ipin.sym} -440 -100 0 0 {name=p6 lab=qb}
C {ipin.sym} -440 -60 0 0 {name=p7 lab=core_on}
C {ipin.sym} -440 -20 0 0 {name=p8 lab=core_off}
C {iopin.sym} -440 20 0 0 {name=p9 lab=vdd}
C {iopin.sym} -440 60 0 0 {name=p10 lab=vss}
T {FOLLOWER} 0 -130 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=follower W=10 L=1 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=follower_gate}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=r_top}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {lvt keeps the OTA output below vdd - 0.3 V at the slow corner} -20 50 0 0 0.2 0.2 {}
T {MIRROR REFERENCE} 0 170 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=mirror_ref W=24 L=12 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l5 sig_type=std_logic lab=ref_mid}
C {lab_pin.sym} -20 300 0 0 {name=l6 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 20 270 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 300 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {288 um2: the mirror's mismatch leaves about 0.65% of frequency sigma; W/L 2 as before, so Vsg and headroom at 1.62 V are unchanged; lvt for that headroom} -20 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 300 0 0 {name=cascode_ref W=12 L=1 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 330 0 1 {name=l9 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 420 300 0 0 {name=l10 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 460 270 0 1 {name=l11 sig_type=std_logic lab=ref_mid}
C {lab_pin.sym} 460 300 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {wide, so its Vsg leaves the mirror device in saturation} 420 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 880 300 0 0 {name=self_bias W=1 L=306.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 880 330 0 1 {name=l13 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 880 270 0 1 {name=l14 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 860 300 0 0 {name=l15 sig_type=std_logic lab=vss}
T {100 kOhm, 0.2 V of cascode bias at 2 uA} 860 350 0 0 0.2 0.2 {}
T {COPY INTO RAMP A} 0 470 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=mirror_a W=24 L=12 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l16 sig_type=std_logic lab=a_mid}
C {lab_pin.sym} -20 600 0 0 {name=l17 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 20 570 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l19 sig_type=std_logic lab=vdd}
T {same as the reference, ratio 1} -20 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 600 0 0 {name=cascode_a W=12 L=1 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 630 0 1 {name=l20 sig_type=std_logic lab=ramp_a}
C {lab_pin.sym} 420 600 0 0 {name=l21 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 460 570 0 1 {name=l22 sig_type=std_logic lab=a_mid}
C {lab_pin.sym} 460 600 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {holds the copy drain while the ramp runs 0 to 0.5 V} 420 650 0 0 0.2 0.2 {}
T {COPY INTO RAMP B} 0 770 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 900 0 0 {name=mirror_b W=24 L=12 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l24 sig_type=std_logic lab=b_mid}
C {lab_pin.sym} -20 900 0 0 {name=l25 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 20 870 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 900 0 1 {name=l27 sig_type=std_logic lab=vdd}
T {same as the reference, ratio 1} -20 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 900 0 0 {name=cascode_b W=12 L=1 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 930 0 1 {name=l28 sig_type=std_logic lab=ramp_b}
C {lab_pin.sym} 420 900 0 0 {name=l29 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 460 870 0 1 {name=l30 sig_type=std_logic lab=b_mid}
C {lab_pin.sym} 460 900 0 1 {name=l31 sig_type=std_logic lab=vdd}
T {holds the copy drain while the ramp runs 0 to 0.5 V} 420 950 0 0 0.2 0.2 {}
T {RAMP RESET} 0 1070 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=reset_a W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l32 sig_type=std_logic lab=ramp_a}
C {lab_pin.sym} -20 1200 0 0 {name=l33 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 1230 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l35 sig_type=std_logic lab=vss}
T {empties 2 pF to under 1 mV within 20 ns} -20 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 1200 0 0 {name=reset_b W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 1170 0 1 {name=l36 sig_type=std_logic lab=ramp_b}
C {lab_pin.sym} 420 1200 0 0 {name=l37 sig_type=std_logic lab=qb}
C {lab_pin.sym} 460 1230 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 1200 0 1 {name=l39 sig_type=std_logic lab=vss}
T {same as ramp A} 420 1250 0 0 0.2 0.2 {}
T {POWER-DOWN} 0 1370 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=park_ramp_a W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l40 sig_type=std_logic lab=ramp_a}
C {lab_pin.sym} -20 1500 0 0 {name=l41 sig_type=std_logic lab=core_off}
C {lab_pin.sym} 20 1530 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1500 0 1 {name=l43 sig_type=std_logic lab=vss}
T {both ramps at ground while off} -20 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 1500 0 0 {name=park_ramp_b W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 1470 0 1 {name=l44 sig_type=std_logic lab=ramp_b}
C {lab_pin.sym} 420 1500 0 0 {name=l45 sig_type=std_logic lab=core_off}
C {lab_pin.sym} 460 1530 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 1500 0 1 {name=l47 sig_type=std_logic lab=vss}
T {both ramps at ground while off} 420 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 1500 0 0 {name=park_mirror W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1530 0 1 {name=l48 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 860 1500 0 0 {name=l49 sig_type=std_logic lab=core_on}
C {lab_pin.sym} 900 1470 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 1500 0 1 {name=l51 sig_type=std_logic lab=vdd}
T {mirror off while off} 860 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 1500 0 0 {name=park_cascode W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 1530 0 1 {name=l52 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 1300 1500 0 0 {name=l53 sig_type=std_logic lab=core_on}
C {lab_pin.sym} 1340 1470 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 1500 0 1 {name=l55 sig_type=std_logic lab=vdd}
T {cascodes off while off} 1300 1550 0 0 0.2 0.2 {}
T {WIRE LOAD ESTIMATE} 0 1670 0 0 0.4 0.4 {}
C {capa.sym} 0 1800 0 0 {name=cw_cascode_gate m=1 value=5f}
C {lab_pin.sym} 0 1770 0 1 {name=l56 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 0 1830 0 1 {name=l57 sig_type=std_logic lab=vss}
C {capa.sym} 440 1800 0 0 {name=cw_mirror_gate m=1 value=5f}
C {lab_pin.sym} 440 1770 0 1 {name=l58 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 440 1830 0 1 {name=l59 sig_type=std_logic lab=vss}
C {capa.sym} 880 1800 0 0 {name=cw_ref_mid m=1 value=2f}
C {lab_pin.sym} 880 1770 0 1 {name=l60 sig_type=std_logic lab=ref_mid}
C {lab_pin.sym} 880 1830 0 1 {name=l61 sig_type=std_logic lab=vss}
C {capa.sym} 1320 1800 0 0 {name=cw_a_mid m=1 value=2f}
C {lab_pin.sym} 1320 1770 0 1 {name=l62 sig_type=std_logic lab=a_mid}
C {lab_pin.sym} 1320 1830 0 1 {name=l63 sig_type=std_logic lab=vss}
C {capa.sym} 1760 1800 0 0 {name=cw_b_mid m=1 value=2f}
C {lab_pin.sym} 1760 1770 0 1 {name=l64 sig_type=std_logic lab=b_mid}
C {lab_pin.sym} 1760 1830 0 1 {name=l65 sig_type=std_logic lab=vss}
