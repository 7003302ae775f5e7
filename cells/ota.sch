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
T {unit of every PMOS source} -20 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 0 0 0 {name=park_ibias W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 30 0 1 {name=l5 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 420 0 0 0 {name=l6 sig_type=std_logic lab=core_on}
C {lab_pin.sym} 460 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {TAIL, 3 UNITS} 0 170 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=tail1 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 300 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 270 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 300 0 1 {name=l12 sig_type=std_logic lab=vdd}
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
T {INPUT PAIR} 0 470 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=inp W=20 L=8 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l21 sig_type=std_logic lab=first}
C {lab_pin.sym} -20 600 0 0 {name=l22 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 570 0 1 {name=l23 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 600 0 1 {name=l24 sig_type=std_logic lab=tail}
T {160 um2 for 1.2 mV offset sigma} -20 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 600 0 0 {name=inn W=20 L=8 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 630 0 1 {name=l25 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 420 600 0 0 {name=l26 sig_type=std_logic lab=inn}
C {lab_pin.sym} 460 570 0 1 {name=l27 sig_type=std_logic lab=tail}
C {lab_pin.sym} 460 600 0 1 {name=l28 sig_type=std_logic lab=tail}
T {160 um2 for 1.2 mV offset sigma} 420 650 0 0 0.2 0.2 {}
T {MIRROR LOAD} 0 770 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=mirror_diode W=3 L=6 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l29 sig_type=std_logic lab=mirror}
C {lab_pin.sym} -20 900 0 0 {name=l30 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 20 930 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 900 0 1 {name=l32 sig_type=std_logic lab=vss}
T {long, so its share of the offset stays small} -20 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 900 0 0 {name=mirror_out W=3 L=6 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 870 0 1 {name=l33 sig_type=std_logic lab=first}
C {lab_pin.sym} 420 900 0 0 {name=l34 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 460 930 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 900 0 1 {name=l36 sig_type=std_logic lab=vss}
T {SECOND STAGE} 0 1070 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=stage1 W=3 L=6 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l37 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 1200 0 0 {name=l38 sig_type=std_logic lab=first}
C {lab_pin.sym} 20 1230 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l40 sig_type=std_logic lab=vss}
T {four mirror units at the same current density} -20 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 1200 0 0 {name=stage2 W=3 L=6 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 1170 0 1 {name=l41 sig_type=std_logic lab=out}
C {lab_pin.sym} 420 1200 0 0 {name=l42 sig_type=std_logic lab=first}
C {lab_pin.sym} 460 1230 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 1200 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 1200 0 0 {name=stage3 W=3 L=6 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1170 0 1 {name=l45 sig_type=std_logic lab=out}
C {lab_pin.sym} 860 1200 0 0 {name=l46 sig_type=std_logic lab=first}
C {lab_pin.sym} 900 1230 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 1200 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1200 0 0 {name=stage4 W=3 L=6 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 1170 0 1 {name=l49 sig_type=std_logic lab=out}
C {lab_pin.sym} 1300 1200 0 0 {name=l50 sig_type=std_logic lab=first}
C {lab_pin.sym} 1340 1230 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 1200 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 1200 0 0 {name=load1 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 1230 0 1 {name=l53 sig_type=std_logic lab=out}
C {lab_pin.sym} 1740 1200 0 0 {name=l54 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1780 1170 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 1200 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 1200 0 0 {name=load2 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 1230 0 1 {name=l57 sig_type=std_logic lab=out}
C {lab_pin.sym} 2180 1200 0 0 {name=l58 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2220 1170 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 1200 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2640 1200 0 0 {name=load3 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2660 1230 0 1 {name=l61 sig_type=std_logic lab=out}
C {lab_pin.sym} 2620 1200 0 0 {name=l62 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2660 1170 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2660 1200 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3080 1200 0 0 {name=load4 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3100 1230 0 1 {name=l65 sig_type=std_logic lab=out}
C {lab_pin.sym} 3060 1200 0 0 {name=l66 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3100 1170 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3100 1200 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1500 0 0 {name=load5 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l69 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 1500 0 0 {name=l70 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 1470 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1500 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 1500 0 0 {name=load6 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 1530 0 1 {name=l73 sig_type=std_logic lab=out}
C {lab_pin.sym} 420 1500 0 0 {name=l74 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 460 1470 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 1500 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {COMPENSATION} 0 1670 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 1800 0 0 {name=null W=0.69 L=105 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1830 0 1 {name=l77 sig_type=std_logic lab=first}
C {lab_pin.sym} 0 1770 0 1 {name=l78 sig_type=std_logic lab=zero}
C {lab_pin.sym} -20 1800 0 0 {name=l79 sig_type=std_logic lab=vss}
T {about 49 kOhm in three segments, so the zero sits near 4 MHz in the left half-plane} -20 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 1800 0 0 {name=miller W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 440 1770 0 1 {name=l80 sig_type=std_logic lab=zero}
C {lab_pin.sym} 440 1830 0 1 {name=l81 sig_type=std_logic lab=out}
T {1 pF for 2 MHz unity gain} 420 1850 0 0 0.2 0.2 {}
T {POWER-DOWN CLAMPS} 0 1970 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=park_first W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l82 sig_type=std_logic lab=first}
C {lab_pin.sym} -20 2100 0 0 {name=l83 sig_type=std_logic lab=core_off}
C {lab_pin.sym} 20 2130 0 1 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2100 0 1 {name=l85 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 2100 0 0 {name=park_mirror W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 2070 0 1 {name=l86 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 420 2100 0 0 {name=l87 sig_type=std_logic lab=core_off}
C {lab_pin.sym} 460 2130 0 1 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 2100 0 1 {name=l89 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 2100 0 0 {name=park_out W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 2070 0 1 {name=l90 sig_type=std_logic lab=out}
C {lab_pin.sym} 860 2100 0 0 {name=l91 sig_type=std_logic lab=core_off}
C {lab_pin.sym} 900 2130 0 1 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 2100 0 1 {name=l93 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1320 2100 0 0 {name=park_tail W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 2070 0 1 {name=l200 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1300 2100 0 0 {name=l201 sig_type=std_logic lab=core_off}
C {lab_pin.sym} 1340 2130 0 1 {name=l202 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 2100 0 1 {name=l203 sig_type=std_logic lab=vss}
T {holds the tail at ground while off, so every wake-up starts from one state} 1300 2150 0 0 0.2 0.2 {}
T {pulls the mirror gate to vdd while off} 420 50 0 0 0.2 0.2 {}
T {1 uA unit, 3 uA of tail} -20 350 0 0 0.2 0.2 {}
T {1 uA unit, 3 uA of tail} 420 350 0 0 0.2 0.2 {}
T {1 uA unit, 3 uA of tail} 860 350 0 0 0.2 0.2 {}
T {matched to xmirror_diode} 420 950 0 0 0.2 0.2 {}
T {mirror unit of the second stage} 420 1250 0 0 0.2 0.2 {}
T {mirror unit of the second stage} 860 1250 0 0 0.2 0.2 {}
T {mirror unit of the second stage} 1300 1250 0 0 0.2 0.2 {}
T {1 uA unit, 6 uA in the second stage} 1740 1250 0 0 0.2 0.2 {}
T {1 uA unit, 6 uA in the second stage} 2180 1250 0 0 0.2 0.2 {}
T {1 uA unit, 6 uA in the second stage} 2620 1250 0 0 0.2 0.2 {}
T {1 uA unit, 6 uA in the second stage} 3060 1250 0 0 0.2 0.2 {}
T {1 uA unit, 6 uA in the second stage} -20 1550 0 0 0.2 0.2 {}
T {1 uA unit, 6 uA in the second stage} 420 1550 0 0 0.2 0.2 {}
T {holds the node at ground while off} -20 2150 0 0 0.2 0.2 {}
T {holds the node at ground while off} 420 2150 0 0 0.2 0.2 {}
T {holds the output at ground while off} 860 2150 0 0 0.2 0.2 {}
