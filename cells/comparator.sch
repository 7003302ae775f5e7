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
C {ipin.sym} -440 -140 0 0 {name=p5 lab=park}
C {ipin.sym} -440 -100 0 0 {name=p6 lab=core_on}
C {ipin.sym} -440 -60 0 0 {name=p7 lab=core_off}
C {iopin.sym} -440 -20 0 0 {name=p8 lab=vdd}
C {iopin.sym} -440 20 0 0 {name=p9 lab=vss}
T {IDLE CONTROL} 0 -130 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=idle_p1 W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=idle_stack}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=park}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 440 0 0 0 {name=idle_p2 W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 460 30 0 1 {name=l5 sig_type=std_logic lab=idle_b}
C {lab_pin.sym} 420 0 0 0 {name=l6 sig_type=std_logic lab=core_off}
C {lab_pin.sym} 460 -30 0 1 {name=l7 sig_type=std_logic lab=idle_stack}
C {lab_pin.sym} 460 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 880 0 0 0 {name=idle_n1 W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l9 sig_type=std_logic lab=idle_b}
C {lab_pin.sym} 860 0 0 0 {name=l10 sig_type=std_logic lab=park}
C {lab_pin.sym} 900 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1320 0 0 0 {name=idle_n2 W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 -30 0 1 {name=l13 sig_type=std_logic lab=idle_b}
C {lab_pin.sym} 1300 0 0 0 {name=l14 sig_type=std_logic lab=core_off}
C {lab_pin.sym} 1340 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1760 0 0 0 {name=idle_inv_p W=0.84 L=0.15 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1780 30 0 1 {name=l17 sig_type=std_logic lab=idle}
C {lab_pin.sym} 1740 0 0 0 {name=l18 sig_type=std_logic lab=idle_b}
C {lab_pin.sym} 1780 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=idle_inv_n W=0.42 L=1 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l21 sig_type=std_logic lab=idle}
C {lab_pin.sym} 2180 0 0 0 {name=l22 sig_type=std_logic lab=idle_b}
C {lab_pin.sym} 2220 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {long, since it holds the supply in power-down} 2180 50 0 0 0.2 0.2 {}
T {WAKE DELAY} 0 170 0 0 0.4 0.4 {}
T {out is held low until the stages have settled after park falls, since the
fold nodes climb from ground and the later stages are undecided meanwhile.} 0 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 340 0 0 {name=ready_p W=0.42 L=12 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l25 sig_type=std_logic lab=ready}
C {lab_pin.sym} -20 340 0 0 {name=l26 sig_type=std_logic lab=idle}
C {lab_pin.sym} 20 310 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 340 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {about 30 ns at tt} -20 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 340 0 0 {name=ready_n W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 310 0 1 {name=l29 sig_type=std_logic lab=ready}
C {lab_pin.sym} 420 340 0 0 {name=l30 sig_type=std_logic lab=idle}
C {lab_pin.sym} 460 370 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 340 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 340 0 0 {name=ready_cap W=3 L=3 nf=1 mult=1 ad=0.870 as=0.870 pd=6.58 ps=6.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 310 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 340 0 0 {name=l34 sig_type=std_logic lab=ready}
C {lab_pin.sym} 900 370 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 340 0 1 {name=l36 sig_type=std_logic lab=vss}
T {MOS capacitor} 860 390 0 0 0.2 0.2 {}
T {BIAS} 0 510 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=diode W=1 L=1 nf=1 mult=1 ad=0.290 as=0.290 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l37 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 640 0 0 {name=l38 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 610 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 640 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {one unit, 1.1 uA} -20 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 440 640 0 0 {name=power_ibias W=1 L=0.15 nf=1 mult=1 ad=0.290 as=0.290 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 460 670 0 1 {name=l41 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 420 640 0 0 {name=l42 sig_type=std_logic lab=core_on}
C {lab_pin.sym} 460 610 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 640 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 880 640 0 0 {name=sink_feed1 W=1 L=1 nf=1 mult=1 ad=0.290 as=0.290 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 670 0 1 {name=l45 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 860 640 0 0 {name=l46 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 900 610 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 640 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1320 640 0 0 {name=sink_feed2 W=1 L=1 nf=1 mult=1 ad=0.290 as=0.290 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 670 0 1 {name=l49 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 1300 640 0 0 {name=l50 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1340 610 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 640 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 640 0 0 {name=replica W=13.72 L=3 nf=1 mult=1 ad=3.979 as=3.979 pd=28.02 ps=28.02 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 610 0 1 {name=l53 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 1740 640 0 0 {name=l54 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 1780 670 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 640 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 640 0 0 {name=tail_feed W=1 L=1 nf=1 mult=1 ad=0.290 as=0.290 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 670 0 1 {name=l57 sig_type=std_logic lab=tail_gate}
C {lab_pin.sym} 2180 640 0 0 {name=l58 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2220 610 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 640 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2640 640 0 0 {name=tail_diode W=2 L=2 nf=1 mult=1 ad=0.580 as=0.580 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2660 610 0 1 {name=l61 sig_type=std_logic lab=tail_gate}
C {lab_pin.sym} 2620 640 0 0 {name=l62 sig_type=std_logic lab=tail_gate}
C {lab_pin.sym} 2660 670 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2660 640 0 1 {name=l64 sig_type=std_logic lab=vss}
T {one unit for the tails of the later stages} 2620 690 0 0 0.2 0.2 {}
T {TAIL} 0 810 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 940 0 0 {name=tail_keep W=1 L=1 nf=1 mult=1 ad=0.290 as=0.290 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l65 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} -20 940 0 0 {name=l66 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 910 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 940 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {stays on while parked, so the tail moves little at wake} -20 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 440 940 0 0 {name=shift W=0.69 L=189.96 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 970 0 1 {name=l69 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 440 910 0 1 {name=l70 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 940 0 0 {name=l71 sig_type=std_logic lab=vss}
T {lifts the cascode gates 99 mV above the tail} 420 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 940 0 0 {name=tail1 W=1 L=1 nf=1 mult=1 ad=0.290 as=0.290 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 970 0 1 {name=l72 sig_type=std_logic lab=tail_switched}
C {lab_pin.sym} 860 940 0 0 {name=l73 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 900 910 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 940 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1320 940 0 0 {name=tail2 W=1 L=1 nf=1 mult=1 ad=0.290 as=0.290 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 970 0 1 {name=l76 sig_type=std_logic lab=tail_switched}
C {lab_pin.sym} 1300 940 0 0 {name=l77 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1340 910 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 940 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1760 940 0 0 {name=tail3 W=1 L=1 nf=1 mult=1 ad=0.290 as=0.290 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 970 0 1 {name=l80 sig_type=std_logic lab=tail_switched}
C {lab_pin.sym} 1740 940 0 0 {name=l81 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1780 910 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 940 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2200 940 0 0 {name=tail4 W=1 L=1 nf=1 mult=1 ad=0.290 as=0.290 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 970 0 1 {name=l84 sig_type=std_logic lab=tail_switched}
C {lab_pin.sym} 2180 940 0 0 {name=l85 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2220 910 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 940 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2640 940 0 0 {name=tail5 W=1 L=1 nf=1 mult=1 ad=0.290 as=0.290 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2660 970 0 1 {name=l88 sig_type=std_logic lab=tail_switched}
C {lab_pin.sym} 2620 940 0 0 {name=l89 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2660 910 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2660 940 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3080 940 0 0 {name=tail6 W=1 L=1 nf=1 mult=1 ad=0.290 as=0.290 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3100 970 0 1 {name=l92 sig_type=std_logic lab=tail_switched}
C {lab_pin.sym} 3060 940 0 0 {name=l93 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3100 910 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3100 940 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1240 0 0 {name=tail7 W=1 L=1 nf=1 mult=1 ad=0.290 as=0.290 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l96 sig_type=std_logic lab=tail_switched}
C {lab_pin.sym} -20 1240 0 0 {name=l97 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 1210 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1240 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 440 1240 0 0 {name=tail8 W=1 L=1 nf=1 mult=1 ad=0.290 as=0.290 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 1270 0 1 {name=l100 sig_type=std_logic lab=tail_switched}
C {lab_pin.sym} 420 1240 0 0 {name=l101 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 460 1210 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 1240 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 880 1240 0 0 {name=tail9 W=1 L=1 nf=1 mult=1 ad=0.290 as=0.290 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1270 0 1 {name=l104 sig_type=std_logic lab=tail_switched}
C {lab_pin.sym} 860 1240 0 0 {name=l105 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 900 1210 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 1240 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1320 1240 0 0 {name=tail10 W=1 L=1 nf=1 mult=1 ad=0.290 as=0.290 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 1270 0 1 {name=l108 sig_type=std_logic lab=tail_switched}
C {lab_pin.sym} 1300 1240 0 0 {name=l109 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1340 1210 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 1240 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1240 0 0 {name=tail11 W=1 L=1 nf=1 mult=1 ad=0.290 as=0.290 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1270 0 1 {name=l112 sig_type=std_logic lab=tail_switched}
C {lab_pin.sym} 1740 1240 0 0 {name=l113 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1780 1210 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 1240 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1240 0 0 {name=tail12 W=1 L=1 nf=1 mult=1 ad=0.290 as=0.290 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1270 0 1 {name=l116 sig_type=std_logic lab=tail_switched}
C {lab_pin.sym} 2180 1240 0 0 {name=l117 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2220 1210 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 1240 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2640 1240 0 0 {name=tail_switch W=8 L=0.15 nf=1 mult=1 ad=2.320 as=2.320 pd=16.58 ps=16.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2660 1270 0 1 {name=l120 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2620 1240 0 0 {name=l121 sig_type=std_logic lab=idle}
C {lab_pin.sym} 2660 1210 0 1 {name=l122 sig_type=std_logic lab=tail_switched}
C {lab_pin.sym} 2660 1240 0 1 {name=l123 sig_type=std_logic lab=vdd}
T {INPUT PAIR} 0 1410 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1540 0 0 {name=inp W=150 L=1.28 nf=1 mult=1 ad=43.500 as=43.500 pd=300.58 ps=300.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l124 sig_type=std_logic lab=drain_a}
C {lab_pin.sym} -20 1540 0 0 {name=l125 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 1510 0 1 {name=l126 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 1540 0 1 {name=l127 sig_type=std_logic lab=tail}
T {192 um2 for 1.1 mV of pair offset} -20 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 1540 0 0 {name=inn W=150 L=1.28 nf=1 mult=1 ad=43.500 as=43.500 pd=300.58 ps=300.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 1570 0 1 {name=l128 sig_type=std_logic lab=drain_b}
C {lab_pin.sym} 420 1540 0 0 {name=l129 sig_type=std_logic lab=inn}
C {lab_pin.sym} 460 1510 0 1 {name=l130 sig_type=std_logic lab=tail}
C {lab_pin.sym} 460 1540 0 1 {name=l131 sig_type=std_logic lab=tail}
T {SINKS AND CASCODES} 0 1710 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1840 0 0 {name=sink_a W=102.9 L=3 nf=1 mult=1 ad=29.841 as=29.841 pd=206.38 ps=206.38 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1810 0 1 {name=l132 sig_type=std_logic lab=drain_a}
C {lab_pin.sym} -20 1840 0 0 {name=l133 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 20 1870 0 1 {name=l134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1840 0 1 {name=l135 sig_type=std_logic lab=vss}
T {15 units, so the ramp-side sink takes the whole tail below 0.1 V} -20 1890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 1840 0 0 {name=sink_b W=102.9 L=3 nf=1 mult=1 ad=29.841 as=29.841 pd=206.38 ps=206.38 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 1810 0 1 {name=l136 sig_type=std_logic lab=drain_b}
C {lab_pin.sym} 420 1840 0 0 {name=l137 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 460 1870 0 1 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 1840 0 1 {name=l139 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 1840 0 0 {name=cascode_a W=10 L=0.5 nf=1 mult=1 ad=2.900 as=2.900 pd=20.58 ps=20.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 1810 0 1 {name=l140 sig_type=std_logic lab=fold_a}
C {lab_pin.sym} 860 1840 0 0 {name=l141 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 900 1870 0 1 {name=l142 sig_type=std_logic lab=drain_a}
C {lab_pin.sym} 900 1840 0 1 {name=l143 sig_type=std_logic lab=vss}
T {gates ride on the tail, so the input drains follow the ramp} 860 1890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 1840 0 0 {name=cascode_b W=10 L=0.5 nf=1 mult=1 ad=2.900 as=2.900 pd=20.58 ps=20.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1340 1810 0 1 {name=l144 sig_type=std_logic lab=fold_b}
C {lab_pin.sym} 1300 1840 0 0 {name=l145 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 1340 1870 0 1 {name=l146 sig_type=std_logic lab=drain_b}
C {lab_pin.sym} 1340 1840 0 1 {name=l147 sig_type=std_logic lab=vss}
T {FOLD LOADS} 0 2010 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 2140 0 0 {name=load_switch W=8 L=0.15 nf=1 mult=1 ad=2.320 as=2.320 pd=16.58 ps=16.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l148 sig_type=std_logic lab=load_top}
C {lab_pin.sym} -20 2140 0 0 {name=l149 sig_type=std_logic lab=idle}
C {lab_pin.sym} 20 2110 0 1 {name=l150 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2140 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 440 2140 0 0 {name=load_a W=0.69 L=94.42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 2170 0 1 {name=l152 sig_type=std_logic lab=load_top}
C {lab_pin.sym} 440 2110 0 1 {name=l153 sig_type=std_logic lab=fold_a}
C {lab_pin.sym} 420 2140 0 0 {name=l154 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 880 2140 0 0 {name=load_b W=0.69 L=94.42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 880 2170 0 1 {name=l155 sig_type=std_logic lab=load_top}
C {lab_pin.sym} 880 2110 0 1 {name=l156 sig_type=std_logic lab=fold_b}
C {lab_pin.sym} 860 2140 0 0 {name=l157 sig_type=std_logic lab=vss}
T {SECOND STAGE} 0 2310 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2440 0 0 {name=second_tail W=10 L=2 nf=1 mult=1 ad=2.900 as=2.900 pd=20.58 ps=20.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2410 0 1 {name=l158 sig_type=std_logic lab=second_tail}
C {lab_pin.sym} -20 2440 0 0 {name=l159 sig_type=std_logic lab=tail_gate}
C {lab_pin.sym} 20 2470 0 1 {name=l160 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2440 0 1 {name=l161 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 2440 0 0 {name=second_a W=4 L=0.5 nf=1 mult=1 ad=1.160 as=1.160 pd=8.58 ps=8.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 2410 0 1 {name=l162 sig_type=std_logic lab=second_a}
C {lab_pin.sym} 420 2440 0 0 {name=l163 sig_type=std_logic lab=fold_a}
C {lab_pin.sym} 460 2470 0 1 {name=l164 sig_type=std_logic lab=second_tail}
C {lab_pin.sym} 460 2440 0 1 {name=l165 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 2440 0 0 {name=second_b W=4 L=0.5 nf=1 mult=1 ad=1.160 as=1.160 pd=8.58 ps=8.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 2410 0 1 {name=l166 sig_type=std_logic lab=second_b}
C {lab_pin.sym} 860 2440 0 0 {name=l167 sig_type=std_logic lab=fold_b}
C {lab_pin.sym} 900 2470 0 1 {name=l168 sig_type=std_logic lab=second_tail}
C {lab_pin.sym} 900 2440 0 1 {name=l169 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1320 2440 0 0 {name=second_load_a W=0.69 L=94.42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1320 2470 0 1 {name=l170 sig_type=std_logic lab=load_top}
C {lab_pin.sym} 1320 2410 0 1 {name=l171 sig_type=std_logic lab=second_a}
C {lab_pin.sym} 1300 2440 0 0 {name=l172 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1760 2440 0 0 {name=second_load_b W=0.69 L=94.42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1760 2470 0 1 {name=l173 sig_type=std_logic lab=load_top}
C {lab_pin.sym} 1760 2410 0 1 {name=l174 sig_type=std_logic lab=second_b}
C {lab_pin.sym} 1740 2440 0 0 {name=l175 sig_type=std_logic lab=vss}
T {OUTPUT STAGE} 0 2610 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2740 0 0 {name=out_tail W=8 L=2 nf=1 mult=1 ad=2.320 as=2.320 pd=16.58 ps=16.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2710 0 1 {name=l176 sig_type=std_logic lab=out_tail}
C {lab_pin.sym} -20 2740 0 0 {name=l177 sig_type=std_logic lab=tail_gate}
C {lab_pin.sym} 20 2770 0 1 {name=l178 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2740 0 1 {name=l179 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 2740 0 0 {name=out_pair_a W=2 L=0.5 nf=1 mult=1 ad=0.580 as=0.580 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 2710 0 1 {name=l180 sig_type=std_logic lab=down_mirror}
C {lab_pin.sym} 420 2740 0 0 {name=l181 sig_type=std_logic lab=second_a}
C {lab_pin.sym} 460 2770 0 1 {name=l182 sig_type=std_logic lab=out_tail}
C {lab_pin.sym} 460 2740 0 1 {name=l183 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 2740 0 0 {name=out_pair_b W=2 L=0.5 nf=1 mult=1 ad=0.580 as=0.580 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 2710 0 1 {name=l184 sig_type=std_logic lab=up_gate}
C {lab_pin.sym} 860 2740 0 0 {name=l185 sig_type=std_logic lab=second_b}
C {lab_pin.sym} 900 2770 0 1 {name=l186 sig_type=std_logic lab=out_tail}
C {lab_pin.sym} 900 2740 0 1 {name=l187 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1320 2740 0 0 {name=out_switch W=8 L=0.15 nf=1 mult=1 ad=2.320 as=2.320 pd=16.58 ps=16.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1340 2770 0 1 {name=l188 sig_type=std_logic lab=out_supply}
C {lab_pin.sym} 1300 2740 0 0 {name=l189 sig_type=std_logic lab=idle}
C {lab_pin.sym} 1340 2710 0 1 {name=l190 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 2740 0 1 {name=l191 sig_type=std_logic lab=vdd}
T {every PMOS of the stage sits behind it, so its drop does not move the trip} 1300 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 2740 0 0 {name=up_diode W=2 L=0.5 nf=1 mult=1 ad=0.580 as=0.580 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 2770 0 1 {name=l192 sig_type=std_logic lab=up_gate}
C {lab_pin.sym} 1740 2740 0 0 {name=l193 sig_type=std_logic lab=up_gate}
C {lab_pin.sym} 1780 2710 0 1 {name=l194 sig_type=std_logic lab=out_supply}
C {lab_pin.sym} 1780 2740 0 1 {name=l195 sig_type=std_logic lab=out_supply}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 2740 0 0 {name=down_diode W=2 L=0.5 nf=1 mult=1 ad=0.580 as=0.580 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 2770 0 1 {name=l196 sig_type=std_logic lab=down_mirror}
C {lab_pin.sym} 2180 2740 0 0 {name=l197 sig_type=std_logic lab=down_mirror}
C {lab_pin.sym} 2220 2710 0 1 {name=l198 sig_type=std_logic lab=out_supply}
C {lab_pin.sym} 2220 2740 0 1 {name=l199 sig_type=std_logic lab=out_supply}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2640 2740 0 0 {name=down_copy W=2 L=0.5 nf=1 mult=1 ad=0.580 as=0.580 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2660 2770 0 1 {name=l200 sig_type=std_logic lab=down_gate}
C {lab_pin.sym} 2620 2740 0 0 {name=l201 sig_type=std_logic lab=down_mirror}
C {lab_pin.sym} 2660 2710 0 1 {name=l202 sig_type=std_logic lab=out_supply}
C {lab_pin.sym} 2660 2740 0 1 {name=l203 sig_type=std_logic lab=out_supply}
C {sky130_fd_pr/nfet_01v8.sym} 3080 2740 0 0 {name=down_gate_diode W=1 L=0.5 nf=1 mult=1 ad=0.290 as=0.290 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3100 2710 0 1 {name=l204 sig_type=std_logic lab=down_gate}
C {lab_pin.sym} 3060 2740 0 0 {name=l205 sig_type=std_logic lab=down_gate}
C {lab_pin.sym} 3100 2770 0 1 {name=l206 sig_type=std_logic lab=down_source}
C {lab_pin.sym} 3100 2740 0 1 {name=l207 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3040 0 0 {name=pull_up1 W=2 L=0.5 nf=1 mult=1 ad=0.580 as=0.580 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 3070 0 1 {name=l208 sig_type=std_logic lab=decide}
C {lab_pin.sym} -20 3040 0 0 {name=l209 sig_type=std_logic lab=up_gate}
C {lab_pin.sym} 20 3010 0 1 {name=l210 sig_type=std_logic lab=out_supply}
C {lab_pin.sym} 20 3040 0 1 {name=l211 sig_type=std_logic lab=out_supply}
T {2 copies of its diode, so both sides trip at the balance} -20 3090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 3040 0 0 {name=pull_up2 W=2 L=0.5 nf=1 mult=1 ad=0.580 as=0.580 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 3070 0 1 {name=l212 sig_type=std_logic lab=decide}
C {lab_pin.sym} 420 3040 0 0 {name=l213 sig_type=std_logic lab=up_gate}
C {lab_pin.sym} 460 3010 0 1 {name=l214 sig_type=std_logic lab=out_supply}
C {lab_pin.sym} 460 3040 0 1 {name=l215 sig_type=std_logic lab=out_supply}
C {sky130_fd_pr/nfet_01v8.sym} 880 3040 0 0 {name=pull_down1 W=1 L=0.5 nf=1 mult=1 ad=0.290 as=0.290 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 3010 0 1 {name=l216 sig_type=std_logic lab=decide}
C {lab_pin.sym} 860 3040 0 0 {name=l217 sig_type=std_logic lab=down_gate}
C {lab_pin.sym} 900 3070 0 1 {name=l218 sig_type=std_logic lab=down_source}
C {lab_pin.sym} 900 3040 0 1 {name=l219 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1320 3040 0 0 {name=pull_down2 W=1 L=0.5 nf=1 mult=1 ad=0.290 as=0.290 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 3010 0 1 {name=l220 sig_type=std_logic lab=decide}
C {lab_pin.sym} 1300 3040 0 0 {name=l221 sig_type=std_logic lab=down_gate}
C {lab_pin.sym} 1340 3070 0 1 {name=l222 sig_type=std_logic lab=down_source}
C {lab_pin.sym} 1340 3040 0 1 {name=l223 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1760 3040 0 0 {name=down_switch W=4 L=0.15 nf=1 mult=1 ad=1.160 as=1.160 pd=8.58 ps=8.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 3010 0 1 {name=l224 sig_type=std_logic lab=down_source}
C {lab_pin.sym} 1740 3040 0 0 {name=l225 sig_type=std_logic lab=idle_b}
C {lab_pin.sym} 1780 3070 0 1 {name=l226 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 3040 0 1 {name=l227 sig_type=std_logic lab=vss}
T {shared with its diode, like out_supply} 1740 3090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2200 3040 0 0 {name=park_decide W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2220 3070 0 1 {name=l228 sig_type=std_logic lab=decide}
C {lab_pin.sym} 2180 3040 0 0 {name=l229 sig_type=std_logic lab=idle_b}
C {lab_pin.sym} 2220 3010 0 1 {name=l230 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 3040 0 1 {name=l231 sig_type=std_logic lab=vdd}
T {parks decide at its rest level, so waking gives no glitch} 2180 3090 0 0 0.2 0.2 {}
T {OUTPUT BUFFER} 0 3210 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 3340 0 0 {name=sharp_enable W=3 L=0.15 nf=1 mult=1 ad=0.870 as=0.870 pd=6.58 ps=6.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 3370 0 1 {name=l232 sig_type=std_logic lab=sharp_top}
C {lab_pin.sym} -20 3340 0 0 {name=l233 sig_type=std_logic lab=idle}
C {lab_pin.sym} 20 3310 0 1 {name=l234 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 3340 0 1 {name=l235 sig_type=std_logic lab=vdd}
T {stacks sharp_p, which holds the supply in power-down} -20 3390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 3340 0 0 {name=sharp_p W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 3370 0 1 {name=l236 sig_type=std_logic lab=sharp}
C {lab_pin.sym} 420 3340 0 0 {name=l237 sig_type=std_logic lab=decide}
C {lab_pin.sym} 460 3310 0 1 {name=l238 sig_type=std_logic lab=sharp_top}
C {lab_pin.sym} 460 3340 0 1 {name=l239 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 880 3340 0 0 {name=sharp_n W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 3310 0 1 {name=l240 sig_type=std_logic lab=sharp}
C {lab_pin.sym} 860 3340 0 0 {name=l241 sig_type=std_logic lab=decide}
C {lab_pin.sym} 900 3370 0 1 {name=l242 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 3340 0 1 {name=l243 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1320 3340 0 0 {name=buffer_p1 W=0.84 L=0.15 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 3370 0 1 {name=l244 sig_type=std_logic lab=buffer}
C {lab_pin.sym} 1300 3340 0 0 {name=l245 sig_type=std_logic lab=sharp}
C {lab_pin.sym} 1340 3310 0 1 {name=l246 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 3340 0 1 {name=l247 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1760 3340 0 0 {name=buffer_p2 W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 3370 0 1 {name=l248 sig_type=std_logic lab=buffer}
C {lab_pin.sym} 1740 3340 0 0 {name=l249 sig_type=std_logic lab=ready}
C {lab_pin.sym} 1780 3310 0 1 {name=l250 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 3340 0 1 {name=l251 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 3340 0 0 {name=buffer_n1 W=1 L=0.15 nf=1 mult=1 ad=0.290 as=0.290 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 3310 0 1 {name=l252 sig_type=std_logic lab=buffer}
C {lab_pin.sym} 2180 3340 0 0 {name=l253 sig_type=std_logic lab=sharp}
C {lab_pin.sym} 2220 3370 0 1 {name=l254 sig_type=std_logic lab=buffer_stack}
C {lab_pin.sym} 2220 3340 0 1 {name=l255 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2640 3340 0 0 {name=buffer_n2 W=1 L=0.15 nf=1 mult=1 ad=0.290 as=0.290 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2660 3310 0 1 {name=l256 sig_type=std_logic lab=buffer_stack}
C {lab_pin.sym} 2620 3340 0 0 {name=l257 sig_type=std_logic lab=ready}
C {lab_pin.sym} 2660 3370 0 1 {name=l258 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2660 3340 0 1 {name=l259 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3080 3340 0 0 {name=out_p W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 3100 3370 0 1 {name=l260 sig_type=std_logic lab=out}
C {lab_pin.sym} 3060 3340 0 0 {name=l261 sig_type=std_logic lab=buffer}
C {lab_pin.sym} 3100 3310 0 1 {name=l262 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3100 3340 0 1 {name=l263 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 3640 0 0 {name=out_n W=0.84 L=0.15 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3610 0 1 {name=l264 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 3640 0 0 {name=l265 sig_type=std_logic lab=buffer}
C {lab_pin.sym} 20 3670 0 1 {name=l266 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3640 0 1 {name=l267 sig_type=std_logic lab=vss}
T {POWER-DOWN} 0 3810 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3940 0 0 {name=park_sink W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3910 0 1 {name=l268 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} -20 3940 0 0 {name=l269 sig_type=std_logic lab=core_off}
C {lab_pin.sym} 20 3970 0 1 {name=l270 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3940 0 1 {name=l271 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 3940 0 0 {name=park_tail_gate W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 3910 0 1 {name=l272 sig_type=std_logic lab=tail_gate}
C {lab_pin.sym} 420 3940 0 0 {name=l273 sig_type=std_logic lab=core_off}
C {lab_pin.sym} 460 3970 0 1 {name=l274 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 3940 0 1 {name=l275 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 3940 0 0 {name=park_tail W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 3910 0 1 {name=l276 sig_type=std_logic lab=tail}
C {lab_pin.sym} 860 3940 0 0 {name=l277 sig_type=std_logic lab=core_off}
C {lab_pin.sym} 900 3970 0 1 {name=l278 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 3940 0 1 {name=l279 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1320 3940 0 0 {name=park_drain_a W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 3910 0 1 {name=l280 sig_type=std_logic lab=drain_a}
C {lab_pin.sym} 1300 3940 0 0 {name=l281 sig_type=std_logic lab=core_off}
C {lab_pin.sym} 1340 3970 0 1 {name=l282 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 3940 0 1 {name=l283 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1760 3940 0 0 {name=park_drain_b W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 3910 0 1 {name=l284 sig_type=std_logic lab=drain_b}
C {lab_pin.sym} 1740 3940 0 0 {name=l285 sig_type=std_logic lab=core_off}
C {lab_pin.sym} 1780 3970 0 1 {name=l286 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 3940 0 1 {name=l287 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 3940 0 0 {name=park_fold_a W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 3910 0 1 {name=l288 sig_type=std_logic lab=fold_a}
C {lab_pin.sym} 2180 3940 0 0 {name=l289 sig_type=std_logic lab=core_off}
C {lab_pin.sym} 2220 3970 0 1 {name=l290 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 3940 0 1 {name=l291 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2640 3940 0 0 {name=park_fold_b W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2660 3910 0 1 {name=l292 sig_type=std_logic lab=fold_b}
C {lab_pin.sym} 2620 3940 0 0 {name=l293 sig_type=std_logic lab=core_off}
C {lab_pin.sym} 2660 3970 0 1 {name=l294 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2660 3940 0 1 {name=l295 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3080 3940 0 0 {name=park_second_tail W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3100 3910 0 1 {name=l296 sig_type=std_logic lab=second_tail}
C {lab_pin.sym} 3060 3940 0 0 {name=l297 sig_type=std_logic lab=core_off}
C {lab_pin.sym} 3100 3970 0 1 {name=l298 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3100 3940 0 1 {name=l299 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 4240 0 0 {name=park_out_tail W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4210 0 1 {name=l300 sig_type=std_logic lab=out_tail}
C {lab_pin.sym} -20 4240 0 0 {name=l301 sig_type=std_logic lab=core_off}
C {lab_pin.sym} 20 4270 0 1 {name=l302 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 4240 0 1 {name=l303 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 4240 0 0 {name=park_down_gate W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 4210 0 1 {name=l304 sig_type=std_logic lab=down_gate}
C {lab_pin.sym} 420 4240 0 0 {name=l305 sig_type=std_logic lab=core_off}
C {lab_pin.sym} 460 4270 0 1 {name=l306 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 4240 0 1 {name=l307 sig_type=std_logic lab=vss}
T {WIRING} 0 4410 0 0 0.4 0.4 {}
C {capa.sym} 0 4540 0 0 {name=cw_tail m=1 value=25f}
C {lab_pin.sym} 0 4510 0 1 {name=l308 sig_type=std_logic lab=tail}
C {lab_pin.sym} 0 4570 0 1 {name=l309 sig_type=std_logic lab=vss}
C {capa.sym} 440 4540 0 0 {name=cw_tail_switched m=1 value=5f}
C {lab_pin.sym} 440 4510 0 1 {name=l310 sig_type=std_logic lab=tail_switched}
C {lab_pin.sym} 440 4570 0 1 {name=l311 sig_type=std_logic lab=vss}
C {capa.sym} 880 4540 0 0 {name=cw_cascode_gate m=1 value=5f}
C {lab_pin.sym} 880 4510 0 1 {name=l312 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 880 4570 0 1 {name=l313 sig_type=std_logic lab=vss}
C {capa.sym} 1320 4540 0 0 {name=cw_drain_a m=1 value=15f}
C {lab_pin.sym} 1320 4510 0 1 {name=l314 sig_type=std_logic lab=drain_a}
C {lab_pin.sym} 1320 4570 0 1 {name=l315 sig_type=std_logic lab=vss}
C {capa.sym} 1760 4540 0 0 {name=cw_drain_b m=1 value=15f}
C {lab_pin.sym} 1760 4510 0 1 {name=l316 sig_type=std_logic lab=drain_b}
C {lab_pin.sym} 1760 4570 0 1 {name=l317 sig_type=std_logic lab=vss}
C {capa.sym} 2200 4540 0 0 {name=cw_fold_a m=1 value=3f}
C {lab_pin.sym} 2200 4510 0 1 {name=l318 sig_type=std_logic lab=fold_a}
C {lab_pin.sym} 2200 4570 0 1 {name=l319 sig_type=std_logic lab=vss}
C {capa.sym} 2640 4540 0 0 {name=cw_fold_b m=1 value=3f}
C {lab_pin.sym} 2640 4510 0 1 {name=l320 sig_type=std_logic lab=fold_b}
C {lab_pin.sym} 2640 4570 0 1 {name=l321 sig_type=std_logic lab=vss}
C {capa.sym} 3080 4540 0 0 {name=cw_sink_gate m=1 value=15f}
C {lab_pin.sym} 3080 4510 0 1 {name=l322 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 3080 4570 0 1 {name=l323 sig_type=std_logic lab=vss}
C {capa.sym} 0 4840 0 0 {name=cw_tail_gate m=1 value=5f}
C {lab_pin.sym} 0 4810 0 1 {name=l324 sig_type=std_logic lab=tail_gate}
C {lab_pin.sym} 0 4870 0 1 {name=l325 sig_type=std_logic lab=vss}
C {capa.sym} 440 4840 0 0 {name=cw_ibias m=1 value=10f}
C {lab_pin.sym} 440 4810 0 1 {name=l326 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 440 4870 0 1 {name=l327 sig_type=std_logic lab=vss}
C {capa.sym} 880 4840 0 0 {name=cw_load_top m=1 value=5f}
C {lab_pin.sym} 880 4810 0 1 {name=l328 sig_type=std_logic lab=load_top}
C {lab_pin.sym} 880 4870 0 1 {name=l329 sig_type=std_logic lab=vss}
C {capa.sym} 1320 4840 0 0 {name=cw_second_tail m=1 value=3f}
C {lab_pin.sym} 1320 4810 0 1 {name=l330 sig_type=std_logic lab=second_tail}
C {lab_pin.sym} 1320 4870 0 1 {name=l331 sig_type=std_logic lab=vss}
C {capa.sym} 1760 4840 0 0 {name=cw_second_a m=1 value=3f}
C {lab_pin.sym} 1760 4810 0 1 {name=l332 sig_type=std_logic lab=second_a}
C {lab_pin.sym} 1760 4870 0 1 {name=l333 sig_type=std_logic lab=vss}
C {capa.sym} 2200 4840 0 0 {name=cw_second_b m=1 value=3f}
C {lab_pin.sym} 2200 4810 0 1 {name=l334 sig_type=std_logic lab=second_b}
C {lab_pin.sym} 2200 4870 0 1 {name=l335 sig_type=std_logic lab=vss}
C {capa.sym} 2640 4840 0 0 {name=cw_out_tail m=1 value=3f}
C {lab_pin.sym} 2640 4810 0 1 {name=l336 sig_type=std_logic lab=out_tail}
C {lab_pin.sym} 2640 4870 0 1 {name=l337 sig_type=std_logic lab=vss}
C {capa.sym} 3080 4840 0 0 {name=cw_out_supply m=1 value=5f}
C {lab_pin.sym} 3080 4810 0 1 {name=l338 sig_type=std_logic lab=out_supply}
C {lab_pin.sym} 3080 4870 0 1 {name=l339 sig_type=std_logic lab=vss}
C {capa.sym} 0 5140 0 0 {name=cw_down_source m=1 value=3f}
C {lab_pin.sym} 0 5110 0 1 {name=l340 sig_type=std_logic lab=down_source}
C {lab_pin.sym} 0 5170 0 1 {name=l341 sig_type=std_logic lab=vss}
C {capa.sym} 440 5140 0 0 {name=cw_up_gate m=1 value=3f}
C {lab_pin.sym} 440 5110 0 1 {name=l342 sig_type=std_logic lab=up_gate}
C {lab_pin.sym} 440 5170 0 1 {name=l343 sig_type=std_logic lab=vss}
C {capa.sym} 880 5140 0 0 {name=cw_down_mirror m=1 value=3f}
C {lab_pin.sym} 880 5110 0 1 {name=l344 sig_type=std_logic lab=down_mirror}
C {lab_pin.sym} 880 5170 0 1 {name=l345 sig_type=std_logic lab=vss}
C {capa.sym} 1320 5140 0 0 {name=cw_down_gate m=1 value=3f}
C {lab_pin.sym} 1320 5110 0 1 {name=l346 sig_type=std_logic lab=down_gate}
C {lab_pin.sym} 1320 5170 0 1 {name=l347 sig_type=std_logic lab=vss}
C {capa.sym} 1760 5140 0 0 {name=cw_decide m=1 value=3f}
C {lab_pin.sym} 1760 5110 0 1 {name=l348 sig_type=std_logic lab=decide}
C {lab_pin.sym} 1760 5170 0 1 {name=l349 sig_type=std_logic lab=vss}
C {capa.sym} 2200 5140 0 0 {name=cw_sharp m=1 value=2f}
C {lab_pin.sym} 2200 5110 0 1 {name=l350 sig_type=std_logic lab=sharp}
C {lab_pin.sym} 2200 5170 0 1 {name=l351 sig_type=std_logic lab=vss}
C {capa.sym} 2640 5140 0 0 {name=cw_sharp_top m=1 value=1f}
C {lab_pin.sym} 2640 5110 0 1 {name=l352 sig_type=std_logic lab=sharp_top}
C {lab_pin.sym} 2640 5170 0 1 {name=l353 sig_type=std_logic lab=vss}
C {capa.sym} 3080 5140 0 0 {name=cw_buffer m=1 value=2f}
C {lab_pin.sym} 3080 5110 0 1 {name=l354 sig_type=std_logic lab=buffer}
C {lab_pin.sym} 3080 5170 0 1 {name=l355 sig_type=std_logic lab=vss}
C {capa.sym} 0 5440 0 0 {name=cw_buffer_stack m=1 value=1f}
C {lab_pin.sym} 0 5410 0 1 {name=l356 sig_type=std_logic lab=buffer_stack}
C {lab_pin.sym} 0 5470 0 1 {name=l357 sig_type=std_logic lab=vss}
C {capa.sym} 440 5440 0 0 {name=cw_idle_b m=1 value=3f}
C {lab_pin.sym} 440 5410 0 1 {name=l358 sig_type=std_logic lab=idle_b}
C {lab_pin.sym} 440 5470 0 1 {name=l359 sig_type=std_logic lab=vss}
C {capa.sym} 880 5440 0 0 {name=cw_idle m=1 value=10f}
C {lab_pin.sym} 880 5410 0 1 {name=l360 sig_type=std_logic lab=idle}
C {lab_pin.sym} 880 5470 0 1 {name=l361 sig_type=std_logic lab=vss}
C {capa.sym} 1320 5440 0 0 {name=cw_idle_stack m=1 value=1f}
C {lab_pin.sym} 1320 5410 0 1 {name=l362 sig_type=std_logic lab=idle_stack}
C {lab_pin.sym} 1320 5470 0 1 {name=l363 sig_type=std_logic lab=vss}
C {capa.sym} 1760 5440 0 0 {name=cw_ready m=1 value=2f}
C {lab_pin.sym} 1760 5410 0 1 {name=l364 sig_type=std_logic lab=ready}
C {lab_pin.sym} 1760 5470 0 1 {name=l365 sig_type=std_logic lab=vss}
