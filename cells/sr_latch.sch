v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -440 -300 0 0 {name=p1 lab=set}
C {ipin.sym} -440 -260 0 0 {name=p2 lab=reset}
C {ipin.sym} -440 -220 0 0 {name=p3 lab=clear}
C {opin.sym} -440 -180 0 0 {name=p4 lab=q}
C {opin.sym} -440 -140 0 0 {name=p5 lab=qb}
C {iopin.sym} -440 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -440 -60 0 0 {name=p7 lab=vss}
T {HOLD (NOR2 of reset and clear)
Reset and clear win over set. With both comparators high the latch resets ramp B, and clear releases ramp A first.
Q SIDE (NOR3 of reset, clear and qb)
QB SIDE (qb low on q, or on set while hold_b is high)} 0 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=hold_n1 W=1 L=0.15 nf=1 mult=1 ad=0.290 as=0.290 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l1 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} -20 80 0 0 {name=l2 sig_type=std_logic lab=reset}
C {lab_pin.sym} 20 110 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 80 0 1 {name=l4 sig_type=std_logic lab=vss}
T {NOR2 pull-down at 1 um} -20 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 80 0 0 {name=hold_n2 W=1 L=0.15 nf=1 mult=1 ad=0.290 as=0.290 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 50 0 1 {name=l5 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 420 80 0 0 {name=l6 sig_type=std_logic lab=clear}
C {lab_pin.sym} 460 110 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 80 0 1 {name=l8 sig_type=std_logic lab=vss}
T {NOR2 pull-down at 1 um} 420 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 880 80 0 0 {name=hold_p1 W=2 L=0.15 nf=1 mult=1 ad=0.580 as=0.580 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 900 110 0 1 {name=l9 sig_type=std_logic lab=hold_stack}
C {lab_pin.sym} 860 80 0 0 {name=l10 sig_type=std_logic lab=reset}
C {lab_pin.sym} 900 50 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 80 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {two in series, hvt} 860 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1320 80 0 0 {name=hold_p2 W=2 L=0.15 nf=1 mult=1 ad=0.580 as=0.580 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1340 110 0 1 {name=l13 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 1300 80 0 0 {name=l14 sig_type=std_logic lab=clear}
C {lab_pin.sym} 1340 50 0 1 {name=l15 sig_type=std_logic lab=hold_stack}
C {lab_pin.sym} 1340 80 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {same as xhold_p1} 1300 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 80 0 0 {name=q_n1 W=1 L=0.15 nf=1 mult=1 ad=0.290 as=0.290 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 50 0 1 {name=l17 sig_type=std_logic lab=q}
C {lab_pin.sym} 1740 80 0 0 {name=l18 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1780 110 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 80 0 1 {name=l20 sig_type=std_logic lab=vss}
T {NOR3 pull-down at 1 um} 1740 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 80 0 0 {name=q_n2 W=1 L=0.15 nf=1 mult=1 ad=0.290 as=0.290 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 50 0 1 {name=l21 sig_type=std_logic lab=q}
C {lab_pin.sym} 2180 80 0 0 {name=l22 sig_type=std_logic lab=clear}
C {lab_pin.sym} 2220 110 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 80 0 1 {name=l24 sig_type=std_logic lab=vss}
T {NOR3 pull-down at 1 um} 2180 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2640 80 0 0 {name=q_n3 W=1 L=0.15 nf=1 mult=1 ad=0.290 as=0.290 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2660 50 0 1 {name=l25 sig_type=std_logic lab=q}
C {lab_pin.sym} 2620 80 0 0 {name=l26 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2660 110 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2660 80 0 1 {name=l28 sig_type=std_logic lab=vss}
T {NOR3 pull-down at 1 um} 2620 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3080 80 0 0 {name=q_p1 W=4 L=0.15 nf=1 mult=1 ad=1.160 as=1.160 pd=8.58 ps=8.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 3100 110 0 1 {name=l29 sig_type=std_logic lab=q_stack1}
C {lab_pin.sym} 3060 80 0 0 {name=l30 sig_type=std_logic lab=reset}
C {lab_pin.sym} 3100 50 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3100 80 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {three in series, hvt, so four times wider} 3060 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 380 0 0 {name=q_p2 W=4 L=0.15 nf=1 mult=1 ad=1.160 as=1.160 pd=8.58 ps=8.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l33 sig_type=std_logic lab=q_stack2}
C {lab_pin.sym} -20 380 0 0 {name=l34 sig_type=std_logic lab=clear}
C {lab_pin.sym} 20 350 0 1 {name=l35 sig_type=std_logic lab=q_stack1}
C {lab_pin.sym} 20 380 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {same as xq_p1} -20 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 440 380 0 0 {name=q_p3 W=4 L=0.15 nf=1 mult=1 ad=1.160 as=1.160 pd=8.58 ps=8.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 460 410 0 1 {name=l37 sig_type=std_logic lab=q}
C {lab_pin.sym} 420 380 0 0 {name=l38 sig_type=std_logic lab=qb}
C {lab_pin.sym} 460 350 0 1 {name=l39 sig_type=std_logic lab=q_stack2}
C {lab_pin.sym} 460 380 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {same as xq_p1} 420 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 380 0 0 {name=qb_n1 W=2 L=0.15 nf=1 mult=1 ad=0.580 as=0.580 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 350 0 1 {name=l41 sig_type=std_logic lab=qb}
C {lab_pin.sym} 860 380 0 0 {name=l42 sig_type=std_logic lab=set}
C {lab_pin.sym} 900 410 0 1 {name=l43 sig_type=std_logic lab=qb_stack_n}
C {lab_pin.sym} 900 380 0 1 {name=l44 sig_type=std_logic lab=vss}
T {two in series, so twice as wide} 860 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 380 0 0 {name=qb_n2 W=2 L=0.15 nf=1 mult=1 ad=0.580 as=0.580 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 350 0 1 {name=l45 sig_type=std_logic lab=qb_stack_n}
C {lab_pin.sym} 1300 380 0 0 {name=l46 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 1340 410 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 380 0 1 {name=l48 sig_type=std_logic lab=vss}
T {same as xqb_n1} 1300 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 380 0 0 {name=qb_n3 W=1 L=0.15 nf=1 mult=1 ad=0.290 as=0.290 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 350 0 1 {name=l49 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1740 380 0 0 {name=l50 sig_type=std_logic lab=q}
C {lab_pin.sym} 1780 410 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 380 0 1 {name=l52 sig_type=std_logic lab=vss}
T {NOR pull-down at 1 um} 1740 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2200 380 0 0 {name=qb_p1 W=3 L=0.15 nf=1 mult=1 ad=0.870 as=0.870 pd=6.58 ps=6.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2220 410 0 1 {name=l53 sig_type=std_logic lab=qb_stack}
C {lab_pin.sym} 2180 380 0 0 {name=l54 sig_type=std_logic lab=set}
C {lab_pin.sym} 2220 350 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 380 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {hvt, in series with xqb_p3} 2180 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2640 380 0 0 {name=qb_p2 W=3 L=0.15 nf=1 mult=1 ad=0.870 as=0.870 pd=6.58 ps=6.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2660 410 0 1 {name=l57 sig_type=std_logic lab=qb_stack}
C {lab_pin.sym} 2620 380 0 0 {name=l58 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 2660 350 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2660 380 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {parallel with xqb_p1} 2620 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3080 380 0 0 {name=qb_p3 W=3 L=0.15 nf=1 mult=1 ad=0.870 as=0.870 pd=6.58 ps=6.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 3100 410 0 1 {name=l61 sig_type=std_logic lab=qb}
C {lab_pin.sym} 3060 380 0 0 {name=l62 sig_type=std_logic lab=q}
C {lab_pin.sym} 3100 350 0 1 {name=l63 sig_type=std_logic lab=qb_stack}
C {lab_pin.sym} 3100 380 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {same as xqb_p1} 3060 430 0 0 0.2 0.2 {}
T {WIRE LOAD ESTIMATE} 0 550 0 0 0.4 0.4 {}
C {capa.sym} 0 680 0 0 {name=cw_q m=1 value=5f}
C {lab_pin.sym} 0 650 0 1 {name=l65 sig_type=std_logic lab=q}
C {lab_pin.sym} 0 710 0 1 {name=l66 sig_type=std_logic lab=vss}
C {capa.sym} 440 680 0 0 {name=cw_qb m=1 value=5f}
C {lab_pin.sym} 440 650 0 1 {name=l67 sig_type=std_logic lab=qb}
C {lab_pin.sym} 440 710 0 1 {name=l68 sig_type=std_logic lab=vss}
C {capa.sym} 880 680 0 0 {name=cw_hold_b m=1 value=2f}
C {lab_pin.sym} 880 650 0 1 {name=l69 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 880 710 0 1 {name=l70 sig_type=std_logic lab=vss}
