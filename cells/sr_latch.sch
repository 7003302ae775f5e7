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
T {Q SIDE (NOR3 of reset, clear and qb)
QB SIDE (NOR2 of set and q)} 0 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=q_n1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l1 sig_type=std_logic lab=q}
C {lab_pin.sym} -20 40 0 0 {name=l2 sig_type=std_logic lab=reset}
C {lab_pin.sym} 20 70 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 40 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 40 0 0 {name=q_n2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 10 0 1 {name=l5 sig_type=std_logic lab=q}
C {lab_pin.sym} 420 40 0 0 {name=l6 sig_type=std_logic lab=clear}
C {lab_pin.sym} 460 70 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 40 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 40 0 0 {name=q_n3 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 10 0 1 {name=l9 sig_type=std_logic lab=q}
C {lab_pin.sym} 860 40 0 0 {name=l10 sig_type=std_logic lab=qb}
C {lab_pin.sym} 900 70 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 40 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1320 40 0 0 {name=q_p1 W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 70 0 1 {name=l13 sig_type=std_logic lab=q_stack1}
C {lab_pin.sym} 1300 40 0 0 {name=l14 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1340 10 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 40 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {three in series, so three times wider} 1300 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 40 0 0 {name=q_p2 W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 70 0 1 {name=l17 sig_type=std_logic lab=q_stack2}
C {lab_pin.sym} 1740 40 0 0 {name=l18 sig_type=std_logic lab=clear}
C {lab_pin.sym} 1780 10 0 1 {name=l19 sig_type=std_logic lab=q_stack1}
C {lab_pin.sym} 1780 40 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2200 40 0 0 {name=q_p3 W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 70 0 1 {name=l21 sig_type=std_logic lab=q}
C {lab_pin.sym} 2180 40 0 0 {name=l22 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2220 10 0 1 {name=l23 sig_type=std_logic lab=q_stack2}
C {lab_pin.sym} 2220 40 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2640 40 0 0 {name=qb_n1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2660 10 0 1 {name=l25 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2620 40 0 0 {name=l26 sig_type=std_logic lab=set}
C {lab_pin.sym} 2660 70 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2660 40 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3080 40 0 0 {name=qb_n2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3100 10 0 1 {name=l29 sig_type=std_logic lab=qb}
C {lab_pin.sym} 3060 40 0 0 {name=l30 sig_type=std_logic lab=q}
C {lab_pin.sym} 3100 70 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3100 40 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 340 0 0 {name=qb_p1 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l33 sig_type=std_logic lab=qb_stack}
C {lab_pin.sym} -20 340 0 0 {name=l34 sig_type=std_logic lab=set}
C {lab_pin.sym} 20 310 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 340 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 440 340 0 0 {name=qb_p2 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 370 0 1 {name=l37 sig_type=std_logic lab=qb}
C {lab_pin.sym} 420 340 0 0 {name=l38 sig_type=std_logic lab=q}
C {lab_pin.sym} 460 310 0 1 {name=l39 sig_type=std_logic lab=qb_stack}
C {lab_pin.sym} 460 340 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {WIRE LOAD ESTIMATE} 0 510 0 0 0.4 0.4 {}
C {capa.sym} 0 640 0 0 {name=cw_q m=1 value=5f}
C {lab_pin.sym} 0 610 0 1 {name=l41 sig_type=std_logic lab=q}
C {lab_pin.sym} 0 670 0 1 {name=l42 sig_type=std_logic lab=vss}
C {capa.sym} 440 640 0 0 {name=cw_qb m=1 value=5f}
C {lab_pin.sym} 440 610 0 1 {name=l43 sig_type=std_logic lab=qb}
C {lab_pin.sym} 440 670 0 1 {name=l44 sig_type=std_logic lab=vss}
T {NOR3 pull-down at 1 um} -20 90 0 0 0.2 0.2 {}
T {NOR3 pull-down at 1 um} 420 90 0 0 0.2 0.2 {}
T {NOR3 pull-down at 1 um} 860 90 0 0 0.2 0.2 {}
T {same as xq_p1} 1740 90 0 0 0.2 0.2 {}
T {same as xq_p1} 2180 90 0 0 0.2 0.2 {}
T {NOR2 pull-down at 1 um} 2620 90 0 0 0.2 0.2 {}
T {NOR2 pull-down at 1 um} 3060 90 0 0 0.2 0.2 {}
T {two in series, so twice as wide} -20 390 0 0 0.2 0.2 {}
T {same as xqb_p1} 420 390 0 0 0.2 0.2 {}
