v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -440 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -440 -260 0 0 {name=p2 lab=inn}
C {opin.sym} -440 -220 0 0 {name=p3 lab=out}
C {ipin.sym} -440 -180 0 0 {name=p4 lab=ibias}
C {ipin.sym} -440 -140 0 0 {name=p5 lab=core_on}
C {ipin.sym} -440 -100 0 0 {name=p6 lab=core_off}
C {iopin.sym} -440 -60 0 0 {name=p7 lab=vdd}
C {iopin.sym} -440 -20 0 0 {name=p8 lab=vss}
T {BIAS} 0 -130 0 0 0.4 0.4 {}
T {The sink gate comes from a replica held at the sinks' drain voltage, so the sinks
keep their ratio to the tail although they sit at the edge of saturation.} 0 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 40 0 0 {name=diode W=2 L=2 nf=1 mult=1 ad=0.580 as=0.580 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 40 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 10 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 40 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 440 40 0 0 {name=park_ibias W=1 L=0.15 nf=1 mult=1 ad=0.290 as=0.290 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 460 70 0 1 {name=l5 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 420 40 0 0 {name=l6 sig_type=std_logic lab=core_on}
C {lab_pin.sym} 460 10 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 40 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {hvt, supply across it while active} 420 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 40 0 0 {name=sink_feed1 W=2 L=2 nf=1 mult=1 ad=0.580 as=0.580 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 70 0 1 {name=l9 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 860 40 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 900 10 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 40 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1320 40 0 0 {name=sink_feed2 W=2 L=2 nf=1 mult=1 ad=0.580 as=0.580 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 70 0 1 {name=l13 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 1300 40 0 0 {name=l14 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1340 10 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 40 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 40 0 0 {name=sink_replica_cascode W=6 L=0.5 nf=1 mult=1 ad=1.740 as=1.740 pd=12.58 ps=12.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 10 0 1 {name=l17 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 1740 40 0 0 {name=l18 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 1780 70 0 1 {name=l19 sig_type=std_logic lab=replica}
C {lab_pin.sym} 1780 40 0 1 {name=l20 sig_type=std_logic lab=vss}
T {same density as the cascodes} 1740 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 40 0 0 {name=sink_replica W=18.29 L=4 nf=1 mult=1 ad=5.304 as=5.304 pd=37.16 ps=37.16 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 10 0 1 {name=l21 sig_type=std_logic lab=replica}
C {lab_pin.sym} 2180 40 0 0 {name=l22 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 2220 70 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 40 0 1 {name=l24 sig_type=std_logic lab=vss}
T {sink copy at the sinks' own drain voltage} 2180 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2640 40 0 0 {name=cascode_feed W=2 L=2 nf=1 mult=1 ad=0.580 as=0.580 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2660 70 0 1 {name=l25 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 2620 40 0 0 {name=l26 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2660 10 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2660 40 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3080 40 0 0 {name=cascode_diode W=6 L=1 nf=1 mult=1 ad=1.740 as=1.740 pd=12.58 ps=12.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3100 10 0 1 {name=l29 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 3060 40 0 0 {name=l30 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 3100 70 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3100 40 0 1 {name=l32 sig_type=std_logic lab=vss}
T {puts the input drains near 0.1 V} 3060 90 0 0 0.2 0.2 {}
T {TAIL} 0 210 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 340 0 0 {name=tail1 W=2 L=2 nf=1 mult=1 ad=0.580 as=0.580 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l33 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 340 0 0 {name=l34 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 310 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 340 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 440 340 0 0 {name=tail2 W=2 L=2 nf=1 mult=1 ad=0.580 as=0.580 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 370 0 1 {name=l37 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 340 0 0 {name=l38 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 460 310 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 340 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 880 340 0 0 {name=tail3 W=2 L=2 nf=1 mult=1 ad=0.580 as=0.580 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 370 0 1 {name=l41 sig_type=std_logic lab=tail}
C {lab_pin.sym} 860 340 0 0 {name=l42 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 900 310 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 340 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1320 340 0 0 {name=tail4 W=2 L=2 nf=1 mult=1 ad=0.580 as=0.580 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 370 0 1 {name=l45 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1300 340 0 0 {name=l46 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1340 310 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 340 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1760 340 0 0 {name=tail5 W=2 L=2 nf=1 mult=1 ad=0.580 as=0.580 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 370 0 1 {name=l49 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1740 340 0 0 {name=l50 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1780 310 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 340 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2200 340 0 0 {name=tail6 W=2 L=2 nf=1 mult=1 ad=0.580 as=0.580 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 370 0 1 {name=l53 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2180 340 0 0 {name=l54 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2220 310 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 340 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {INPUT PAIR} 0 510 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 640 0 0 {name=inp W=96 L=2 nf=1 mult=1 ad=27.840 as=27.840 pd=192.58 ps=192.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l57 sig_type=std_logic lab=drain_a}
C {lab_pin.sym} -20 640 0 0 {name=l58 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 610 0 1 {name=l59 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 640 0 1 {name=l60 sig_type=std_logic lab=tail}
T {area for offset, body on the tail} -20 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 640 0 0 {name=inn W=96 L=2 nf=1 mult=1 ad=27.840 as=27.840 pd=192.58 ps=192.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 670 0 1 {name=l61 sig_type=std_logic lab=drain_b}
C {lab_pin.sym} 420 640 0 0 {name=l62 sig_type=std_logic lab=inn}
C {lab_pin.sym} 460 610 0 1 {name=l63 sig_type=std_logic lab=tail}
C {lab_pin.sym} 460 640 0 1 {name=l64 sig_type=std_logic lab=tail}
T {area for offset, body on the tail} 420 690 0 0 0.2 0.2 {}
T {SINKS AND CASCODES} 0 810 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 940 0 0 {name=sink_a W=64 L=4 nf=1 mult=1 ad=18.560 as=18.560 pd=128.58 ps=128.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 910 0 1 {name=l65 sig_type=std_logic lab=drain_a}
C {lab_pin.sym} -20 940 0 0 {name=l66 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 20 970 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 940 0 1 {name=l68 sig_type=std_logic lab=vss}
T {7 units, more than the whole tail} -20 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 940 0 0 {name=sink_b W=64 L=4 nf=1 mult=1 ad=18.560 as=18.560 pd=128.58 ps=128.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 910 0 1 {name=l69 sig_type=std_logic lab=drain_b}
C {lab_pin.sym} 420 940 0 0 {name=l70 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 460 970 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 940 0 1 {name=l72 sig_type=std_logic lab=vss}
T {7 units, more than the whole tail} 420 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 940 0 0 {name=cascode_a W=24 L=1 nf=1 mult=1 ad=6.960 as=6.960 pd=48.58 ps=48.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 910 0 1 {name=l73 sig_type=std_logic lab=fold_a}
C {lab_pin.sym} 860 940 0 0 {name=l74 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 900 970 0 1 {name=l75 sig_type=std_logic lab=drain_a}
C {lab_pin.sym} 900 940 0 1 {name=l76 sig_type=std_logic lab=vss}
T {long for matching, sinks nearly saturated} 860 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 940 0 0 {name=cascode_b W=24 L=1 nf=1 mult=1 ad=6.960 as=6.960 pd=48.58 ps=48.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1340 910 0 1 {name=l77 sig_type=std_logic lab=fold_b}
C {lab_pin.sym} 1300 940 0 0 {name=l78 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 1340 970 0 1 {name=l79 sig_type=std_logic lab=drain_b}
C {lab_pin.sym} 1340 940 0 1 {name=l80 sig_type=std_logic lab=vss}
T {long for matching, sinks nearly saturated} 1300 990 0 0 0.2 0.2 {}
T {FOLD LOADS} 0 1110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1240 0 0 {name=load_switch W=4 L=0.15 nf=1 mult=1 ad=1.160 as=1.160 pd=8.58 ps=8.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l81 sig_type=std_logic lab=load_top}
C {lab_pin.sym} -20 1240 0 0 {name=l82 sig_type=std_logic lab=core_off}
C {lab_pin.sym} 20 1210 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1240 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {opens the loads in power-down} -20 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 440 1240 0 0 {name=load_a W=0.69 L=170.42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 1270 0 1 {name=l85 sig_type=std_logic lab=load_top}
C {lab_pin.sym} 440 1210 0 1 {name=l86 sig_type=std_logic lab=fold_a}
C {lab_pin.sym} 420 1240 0 0 {name=l87 sig_type=std_logic lab=vss}
T {0.69 um, the narrowest width the kit draws, and 170.42 um long for the same 80.9 kOhm} 420 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 880 1240 0 0 {name=load_b W=0.69 L=170.42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 880 1270 0 1 {name=l88 sig_type=std_logic lab=load_top}
C {lab_pin.sym} 880 1210 0 1 {name=l89 sig_type=std_logic lab=fold_b}
C {lab_pin.sym} 860 1240 0 0 {name=l90 sig_type=std_logic lab=vss}
T {SECOND STAGE} 0 1410 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1540 0 0 {name=second_tail1 W=9.14 L=4 nf=1 mult=1 ad=2.651 as=2.651 pd=18.86 ps=18.86 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1510 0 1 {name=l91 sig_type=std_logic lab=tail2}
C {lab_pin.sym} -20 1540 0 0 {name=l92 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 20 1570 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1540 0 1 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 1540 0 0 {name=second_tail2 W=9.14 L=4 nf=1 mult=1 ad=2.651 as=2.651 pd=18.86 ps=18.86 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 1510 0 1 {name=l95 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 420 1540 0 0 {name=l96 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 460 1570 0 1 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 1540 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 1540 0 0 {name=second_tail3 W=9.14 L=4 nf=1 mult=1 ad=2.651 as=2.651 pd=18.86 ps=18.86 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1510 0 1 {name=l99 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 860 1540 0 0 {name=l100 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 900 1570 0 1 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 1540 0 1 {name=l102 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1540 0 0 {name=pair2_a W=4 L=1 nf=1 mult=1 ad=1.160 as=1.160 pd=8.58 ps=8.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 1510 0 1 {name=l103 sig_type=std_logic lab=second}
C {lab_pin.sym} 1300 1540 0 0 {name=l104 sig_type=std_logic lab=fold_a}
C {lab_pin.sym} 1340 1570 0 1 {name=l105 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 1340 1540 0 1 {name=l106 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1540 0 0 {name=pair2_b W=4 L=1 nf=1 mult=1 ad=1.160 as=1.160 pd=8.58 ps=8.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1510 0 1 {name=l107 sig_type=std_logic lab=mirror2}
C {lab_pin.sym} 1740 1540 0 0 {name=l108 sig_type=std_logic lab=fold_b}
C {lab_pin.sym} 1780 1570 0 1 {name=l109 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 1780 1540 0 1 {name=l110 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 1540 0 0 {name=mirror2_diode W=2 L=2 nf=1 mult=1 ad=0.580 as=0.580 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 1570 0 1 {name=l111 sig_type=std_logic lab=mirror2}
C {lab_pin.sym} 2180 1540 0 0 {name=l112 sig_type=std_logic lab=mirror2}
C {lab_pin.sym} 2220 1510 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 1540 0 1 {name=l114 sig_type=std_logic lab=vdd}
T {lvt for headroom at slow} 2180 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2640 1540 0 0 {name=mirror2_out W=2 L=2 nf=1 mult=1 ad=0.580 as=0.580 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2660 1570 0 1 {name=l115 sig_type=std_logic lab=second}
C {lab_pin.sym} 2620 1540 0 0 {name=l116 sig_type=std_logic lab=mirror2}
C {lab_pin.sym} 2660 1510 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2660 1540 0 1 {name=l118 sig_type=std_logic lab=vdd}
T {OUTPUT} 0 1710 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1840 0 0 {name=third_n W=0.42 L=1 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1810 0 1 {name=l119 sig_type=std_logic lab=third}
C {lab_pin.sym} -20 1840 0 0 {name=l120 sig_type=std_logic lab=second}
C {lab_pin.sym} 20 1870 0 1 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1840 0 1 {name=l122 sig_type=std_logic lab=vss}
T {long, supply across it in power-down} -20 1890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 440 1840 0 0 {name=third_p W=1 L=0.15 nf=1 mult=1 ad=0.290 as=0.290 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 460 1870 0 1 {name=l123 sig_type=std_logic lab=third}
C {lab_pin.sym} 420 1840 0 0 {name=l124 sig_type=std_logic lab=second}
C {lab_pin.sym} 460 1810 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 1840 0 1 {name=l126 sig_type=std_logic lab=vdd}
T {raises the trip above the rest level of second} 420 1890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 1840 0 0 {name=out_n W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1810 0 1 {name=l127 sig_type=std_logic lab=out}
C {lab_pin.sym} 860 1840 0 0 {name=l128 sig_type=std_logic lab=third}
C {lab_pin.sym} 900 1870 0 1 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 1840 0 1 {name=l130 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1320 1840 0 0 {name=out_p W=0.84 L=0.15 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1340 1870 0 1 {name=l131 sig_type=std_logic lab=out}
C {lab_pin.sym} 1300 1840 0 0 {name=l132 sig_type=std_logic lab=third}
C {lab_pin.sym} 1340 1810 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 1840 0 1 {name=l134 sig_type=std_logic lab=vdd}
T {hvt, supply across it in power-down} 1300 1890 0 0 0.2 0.2 {}
T {PARKING} 0 2010 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2140 0 0 {name=park_sink W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2110 0 1 {name=l135 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} -20 2140 0 0 {name=l136 sig_type=std_logic lab=core_off}
C {lab_pin.sym} 20 2170 0 1 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2140 0 1 {name=l138 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 2140 0 0 {name=park_cascode W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 2110 0 1 {name=l139 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 420 2140 0 0 {name=l140 sig_type=std_logic lab=core_off}
C {lab_pin.sym} 460 2170 0 1 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 2140 0 1 {name=l142 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 2140 0 0 {name=park_second W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 2110 0 1 {name=l143 sig_type=std_logic lab=second}
C {lab_pin.sym} 860 2140 0 0 {name=l144 sig_type=std_logic lab=core_off}
C {lab_pin.sym} 900 2170 0 1 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 2140 0 1 {name=l146 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2440 0 0 {name=park_tail W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2410 0 1 {name=l900 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 2440 0 0 {name=l901 sig_type=std_logic lab=core_off}
C {lab_pin.sym} 20 2470 0 1 {name=l902 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2440 0 1 {name=l903 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 2440 0 0 {name=park_drain_a W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 2410 0 1 {name=l904 sig_type=std_logic lab=drain_a}
C {lab_pin.sym} 420 2440 0 0 {name=l905 sig_type=std_logic lab=core_off}
C {lab_pin.sym} 460 2470 0 1 {name=l906 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 2440 0 1 {name=l907 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 2440 0 0 {name=park_drain_b W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 2410 0 1 {name=l908 sig_type=std_logic lab=drain_b}
C {lab_pin.sym} 860 2440 0 0 {name=l909 sig_type=std_logic lab=core_off}
C {lab_pin.sym} 900 2470 0 1 {name=l910 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 2440 0 1 {name=l911 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1320 2440 0 0 {name=park_tail2 W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 2410 0 1 {name=l912 sig_type=std_logic lab=tail2}
C {lab_pin.sym} 1300 2440 0 0 {name=l913 sig_type=std_logic lab=core_off}
C {lab_pin.sym} 1340 2470 0 1 {name=l914 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 2440 0 1 {name=l915 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1760 2440 0 0 {name=park_replica W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 2410 0 1 {name=l916 sig_type=std_logic lab=replica}
C {lab_pin.sym} 1740 2440 0 0 {name=l917 sig_type=std_logic lab=core_off}
C {lab_pin.sym} 1780 2470 0 1 {name=l918 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 2440 0 1 {name=l919 sig_type=std_logic lab=vss}
T {holds the nodes that would float while off at ground, so every wake-up starts from one state} -20 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 2140 0 0 {name=park_fold_a W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 2110 0 1 {name=l147 sig_type=std_logic lab=fold_a}
C {lab_pin.sym} 1300 2140 0 0 {name=l148 sig_type=std_logic lab=core_off}
C {lab_pin.sym} 1340 2170 0 1 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 2140 0 1 {name=l150 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1760 2140 0 0 {name=park_fold_b W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 2110 0 1 {name=l151 sig_type=std_logic lab=fold_b}
C {lab_pin.sym} 1740 2140 0 0 {name=l152 sig_type=std_logic lab=core_off}
C {lab_pin.sym} 1780 2170 0 1 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 2140 0 1 {name=l154 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2200 2140 0 0 {name=park_mirror2 W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2220 2170 0 1 {name=l155 sig_type=std_logic lab=mirror2}
C {lab_pin.sym} 2180 2140 0 0 {name=l156 sig_type=std_logic lab=core_on}
C {lab_pin.sym} 2220 2110 0 1 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 2140 0 1 {name=l158 sig_type=std_logic lab=vdd}
T {hvt, supply across it while active} 2180 2190 0 0 0.2 0.2 {}
