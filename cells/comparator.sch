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
T {BIAS MIRROR} 0 -130 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=diode W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {1 uA unit} -20 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 0 0 0 {name=park_ibias W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 30 0 1 {name=l5 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 420 0 0 0 {name=l6 sig_type=std_logic lab=core_on}
C {lab_pin.sym} 460 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {TAIL (8 UNITS)} 0 170 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=tail1 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 300 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 270 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 300 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {8 uA, delay falls as the square root of the tail current} -20 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 300 0 0 {name=tail2 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 330 0 1 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 300 0 0 {name=l14 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 460 270 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 300 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 300 0 0 {name=tail3 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 330 0 1 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 860 300 0 0 {name=l18 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 900 270 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 300 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 300 0 0 {name=tail4 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1340 330 0 1 {name=l21 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1300 300 0 0 {name=l22 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1340 270 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 300 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 300 0 0 {name=tail5 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 330 0 1 {name=l25 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1740 300 0 0 {name=l26 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1780 270 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 300 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 300 0 0 {name=tail6 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 330 0 1 {name=l29 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2180 300 0 0 {name=l30 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2220 270 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 300 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2640 300 0 0 {name=tail7 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2660 330 0 1 {name=l33 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2620 300 0 0 {name=l34 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2660 270 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2660 300 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3080 300 0 0 {name=tail8 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3100 330 0 1 {name=l37 sig_type=std_logic lab=tail}
C {lab_pin.sym} 3060 300 0 0 {name=l38 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3100 270 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3100 300 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {INPUT PAIR} 0 470 0 0 0.4 0.4 {}
T {The ramp drives the diode side, so the first node rises at the crossing and
the lvt gain device turns on hard.} 0 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 640 0 0 {name=inp W=30 L=3.3 nf=1 mult=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l41 sig_type=std_logic lab=mirror}
C {lab_pin.sym} -20 640 0 0 {name=l42 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 610 0 1 {name=l43 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 640 0 1 {name=l44 sig_type=std_logic lab=tail}
T {100 um2 for offset, wide for weak inversion} -20 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 640 0 0 {name=inn W=30 L=3.3 nf=1 mult=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 670 0 1 {name=l45 sig_type=std_logic lab=first_drain}
C {lab_pin.sym} 420 640 0 0 {name=l46 sig_type=std_logic lab=inn}
C {lab_pin.sym} 460 610 0 1 {name=l47 sig_type=std_logic lab=tail}
C {lab_pin.sym} 460 640 0 1 {name=l48 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 640 0 0 {name=cascode W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 670 0 1 {name=l49 sig_type=std_logic lab=first}
C {lab_pin.sym} 860 640 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 610 0 1 {name=l51 sig_type=std_logic lab=first_drain}
C {lab_pin.sym} 900 640 0 1 {name=l52 sig_type=std_logic lab=tail}
T {hides the wide drain from the first node} 860 690 0 0 0.2 0.2 {}
T {MIRROR LOAD} 0 810 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 940 0 0 {name=mirror_diode W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 910 0 1 {name=l53 sig_type=std_logic lab=mirror}
C {lab_pin.sym} -20 940 0 0 {name=l54 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 20 970 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 940 0 1 {name=l56 sig_type=std_logic lab=vss}
T {16 um2, its offset share below 1 mV} -20 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 940 0 0 {name=mirror_out W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 910 0 1 {name=l57 sig_type=std_logic lab=first}
C {lab_pin.sym} 420 940 0 0 {name=l58 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 460 970 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 940 0 1 {name=l60 sig_type=std_logic lab=vss}
T {FIRST NODE CLAMP} 0 1110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1240 0 0 {name=clamp_ref_p W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l61 sig_type=std_logic lab=clamp_gate}
C {lab_pin.sym} -20 1240 0 0 {name=l62 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 1210 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1240 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 440 1240 0 0 {name=clamp_ref_n W=0.42 L=8 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 1210 0 1 {name=l65 sig_type=std_logic lab=clamp_gate}
C {lab_pin.sym} 420 1240 0 0 {name=l66 sig_type=std_logic lab=clamp_gate}
C {lab_pin.sym} 460 1270 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 1240 0 1 {name=l68 sig_type=std_logic lab=vss}
T {long, so Vgs is about 1 V} 420 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 1240 0 0 {name=clamp W=0.42 L=0.5 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1210 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1240 0 0 {name=l70 sig_type=std_logic lab=clamp_gate}
C {lab_pin.sym} 900 1270 0 1 {name=l71 sig_type=std_logic lab=first}
C {lab_pin.sym} 900 1240 0 1 {name=l72 sig_type=std_logic lab=vss}
T {keeps the first node out of the rail below the trip} 860 1290 0 0 0.2 0.2 {}
T {GAIN STAGE} 0 1410 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1540 0 0 {name=gain W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1510 0 1 {name=l73 sig_type=std_logic lab=second}
C {lab_pin.sym} -20 1540 0 0 {name=l74 sig_type=std_logic lab=first}
C {lab_pin.sym} 20 1570 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1540 0 1 {name=l76 sig_type=std_logic lab=vss}
T {lvt, so it trips about 0.3 V above the clamp} -20 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 1540 0 0 {name=gain_load1 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 1570 0 1 {name=l77 sig_type=std_logic lab=second}
C {lab_pin.sym} 420 1540 0 0 {name=l78 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 460 1510 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 1540 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {2 uA pull-up} 420 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 1540 0 0 {name=gain_load2 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 1570 0 1 {name=l81 sig_type=std_logic lab=second}
C {lab_pin.sym} 860 1540 0 0 {name=l82 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 900 1510 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 1540 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {OUTPUT INVERTER} 0 1710 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1840 0 0 {name=inv_n W=0.84 L=0.15 nf=1 mult=1 ad=0.24 as=0.24 pd=2.52 ps=2.52 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1810 0 1 {name=l85 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 1840 0 0 {name=l86 sig_type=std_logic lab=second}
C {lab_pin.sym} 20 1870 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1840 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 440 1840 0 0 {name=inv_p W=1.68 L=0.15 nf=1 mult=1 ad=0.49 as=0.49 pd=4.04 ps=4.04 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 1870 0 1 {name=l89 sig_type=std_logic lab=out}
C {lab_pin.sym} 420 1840 0 0 {name=l90 sig_type=std_logic lab=second}
C {lab_pin.sym} 460 1810 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 1840 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {POWER-DOWN} 0 2010 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2140 0 0 {name=park_first W=0.42 L=0.15 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2110 0 1 {name=l93 sig_type=std_logic lab=first}
C {lab_pin.sym} -20 2140 0 0 {name=l94 sig_type=std_logic lab=core_off}
C {lab_pin.sym} 20 2170 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2140 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 2140 0 0 {name=park_mirror W=0.42 L=0.15 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 2110 0 1 {name=l97 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 420 2140 0 0 {name=l98 sig_type=std_logic lab=core_off}
C {lab_pin.sym} 460 2170 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 2140 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 2140 0 0 {name=park_clamp W=0.42 L=0.15 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 2110 0 1 {name=l101 sig_type=std_logic lab=clamp_gate}
C {lab_pin.sym} 860 2140 0 0 {name=l102 sig_type=std_logic lab=core_off}
C {lab_pin.sym} 900 2170 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 2140 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1320 2140 0 0 {name=park_second W=0.42 L=0.15 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 2170 0 1 {name=l105 sig_type=std_logic lab=second}
C {lab_pin.sym} 1300 2140 0 0 {name=l106 sig_type=std_logic lab=core_on}
C {lab_pin.sym} 1340 2110 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 2140 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {output low while off} 1300 2190 0 0 0.2 0.2 {}
T {WIRE LOAD ESTIMATE} 0 2310 0 0 0.4 0.4 {}
C {capa.sym} 0 2440 0 0 {name=cw_tail m=1 value=3f}
C {lab_pin.sym} 0 2410 0 1 {name=l109 sig_type=std_logic lab=tail}
C {lab_pin.sym} 0 2470 0 1 {name=l110 sig_type=std_logic lab=vss}
C {capa.sym} 440 2440 0 0 {name=cw_first_drain m=1 value=2f}
C {lab_pin.sym} 440 2410 0 1 {name=l111 sig_type=std_logic lab=first_drain}
C {lab_pin.sym} 440 2470 0 1 {name=l112 sig_type=std_logic lab=vss}
C {capa.sym} 880 2440 0 0 {name=cw_first m=1 value=3f}
C {lab_pin.sym} 880 2410 0 1 {name=l113 sig_type=std_logic lab=first}
C {lab_pin.sym} 880 2470 0 1 {name=l114 sig_type=std_logic lab=vss}
C {capa.sym} 1320 2440 0 0 {name=cw_mirror m=1 value=3f}
C {lab_pin.sym} 1320 2410 0 1 {name=l115 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1320 2470 0 1 {name=l116 sig_type=std_logic lab=vss}
C {capa.sym} 1760 2440 0 0 {name=cw_second m=1 value=2f}
C {lab_pin.sym} 1760 2410 0 1 {name=l117 sig_type=std_logic lab=second}
C {lab_pin.sym} 1760 2470 0 1 {name=l118 sig_type=std_logic lab=vss}
C {capa.sym} 2200 2440 0 0 {name=cw_out m=1 value=3f}
C {lab_pin.sym} 2200 2410 0 1 {name=l119 sig_type=std_logic lab=out}
C {lab_pin.sym} 2200 2470 0 1 {name=l120 sig_type=std_logic lab=vss}
T {pulls the mirror gate to vdd while off} 420 50 0 0 0.2 0.2 {}
T {1 uA unit of the tail} 420 350 0 0 0.2 0.2 {}
T {1 uA unit of the tail} 860 350 0 0 0.2 0.2 {}
T {1 uA unit of the tail} 1300 350 0 0 0.2 0.2 {}
T {1 uA unit of the tail} 1740 350 0 0 0.2 0.2 {}
T {1 uA unit of the tail} 2180 350 0 0 0.2 0.2 {}
T {1 uA unit of the tail} 2620 350 0 0 0.2 0.2 {}
T {1 uA unit of the tail} 3060 350 0 0 0.2 0.2 {}
T {matched to xinp} 420 690 0 0 0.2 0.2 {}
T {matched to xmirror_diode} 420 990 0 0 0.2 0.2 {}
T {1 uA into the clamp reference} -20 1290 0 0 0.2 0.2 {}
T {second 1 uA unit of the pull-up} 860 1590 0 0 0.2 0.2 {}
T {minimum length, drives the latch input} -20 1890 0 0 0.2 0.2 {}
T {twice the NMOS for equal edges} 420 1890 0 0 0.2 0.2 {}
T {holds the node at ground while off} -20 2190 0 0 0.2 0.2 {}
T {holds the node at ground while off} 420 2190 0 0 0.2 0.2 {}
T {holds the node at ground while off} 860 2190 0 0 0.2 0.2 {}
