v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -440 -300 0 0 {name=p1 lab=clock_raw}
C {ipin.sym} -440 -260 0 0 {name=p2 lab=gate_open}
C {opin.sym} -440 -220 0 0 {name=p3 lab=clock_out}
C {iopin.sym} -440 -180 0 0 {name=p4 lab=vdd}
C {iopin.sym} -440 -140 0 0 {name=p5 lab=vss}
T {GATE (NAND2)} 0 -130 0 0 0.4 0.4 {}
T {Every PMOS is hvt. With clock_out held low in power-down, the output and first-stage PMOS and the NAND pull-downs have the supply across them.
TAPERED DRIVER (fan-out about 4 per stage into 0.5 pF)} 0 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=nand_n1 W=1 L=0.15 nf=1 mult=1 ad=0.290 as=0.290 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l1 sig_type=std_logic lab=gated_b}
C {lab_pin.sym} -20 40 0 0 {name=l2 sig_type=std_logic lab=clock_raw}
C {lab_pin.sym} 20 70 0 1 {name=l3 sig_type=std_logic lab=nand_stack}
C {lab_pin.sym} 20 40 0 1 {name=l4 sig_type=std_logic lab=vss}
T {1 um, the gate load is about 10 fF} -20 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 40 0 0 {name=nand_n2 W=1 L=0.15 nf=1 mult=1 ad=0.290 as=0.290 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 10 0 1 {name=l5 sig_type=std_logic lab=nand_stack}
C {lab_pin.sym} 420 40 0 0 {name=l6 sig_type=std_logic lab=gate_open}
C {lab_pin.sym} 460 70 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 40 0 1 {name=l8 sig_type=std_logic lab=vss}
T {same as xnand_n1} 420 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 880 40 0 0 {name=nand_p1 W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 900 70 0 1 {name=l9 sig_type=std_logic lab=gated_b}
C {lab_pin.sym} 860 40 0 0 {name=l10 sig_type=std_logic lab=clock_raw}
C {lab_pin.sym} 900 10 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 40 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {parallel pull-ups, hvt at 1.5 um} 860 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1320 40 0 0 {name=nand_p2 W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1340 70 0 1 {name=l13 sig_type=std_logic lab=gated_b}
C {lab_pin.sym} 1300 40 0 0 {name=l14 sig_type=std_logic lab=gate_open}
C {lab_pin.sym} 1340 10 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 40 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {same as xnand_p1} 1300 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 40 0 0 {name=stage1_n W=1 L=0.15 nf=1 mult=1 ad=0.290 as=0.290 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 10 0 1 {name=l17 sig_type=std_logic lab=gated}
C {lab_pin.sym} 1740 40 0 0 {name=l18 sig_type=std_logic lab=gated_b}
C {lab_pin.sym} 1780 70 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 40 0 1 {name=l20 sig_type=std_logic lab=vss}
T {first stage of the taper} 1740 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2200 40 0 0 {name=stage1_p W=3 L=0.15 nf=1 mult=1 ad=0.870 as=0.870 pd=6.58 ps=6.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2220 70 0 1 {name=l21 sig_type=std_logic lab=gated}
C {lab_pin.sym} 2180 40 0 0 {name=l22 sig_type=std_logic lab=gated_b}
C {lab_pin.sym} 2220 10 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 40 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {hvt, three times the NMOS for equal edges} 2180 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2640 40 0 0 {name=stage2_n W=4 L=0.15 nf=1 mult=1 ad=1.160 as=1.160 pd=8.58 ps=8.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2660 10 0 1 {name=l25 sig_type=std_logic lab=driven_b}
C {lab_pin.sym} 2620 40 0 0 {name=l26 sig_type=std_logic lab=gated}
C {lab_pin.sym} 2660 70 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2660 40 0 1 {name=l28 sig_type=std_logic lab=vss}
T {four times stage 1} 2620 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3080 40 0 0 {name=stage2_p W=12 L=0.15 nf=1 mult=1 ad=3.480 as=3.480 pd=24.58 ps=24.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 3100 70 0 1 {name=l29 sig_type=std_logic lab=driven_b}
C {lab_pin.sym} 3060 40 0 0 {name=l30 sig_type=std_logic lab=gated}
C {lab_pin.sym} 3100 10 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3100 40 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {hvt, three times the NMOS for equal edges} 3060 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 340 0 0 {name=stage3_n W=16 L=0.15 nf=1 mult=1 ad=4.640 as=4.640 pd=32.58 ps=32.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 310 0 1 {name=l33 sig_type=std_logic lab=clock_out}
C {lab_pin.sym} -20 340 0 0 {name=l34 sig_type=std_logic lab=driven_b}
C {lab_pin.sym} 20 370 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 340 0 1 {name=l36 sig_type=std_logic lab=vss}
T {under 1 ns edges into 0.5 pF} -20 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 440 340 0 0 {name=stage3_p W=40 L=0.15 nf=1 mult=1 ad=11.600 as=11.600 pd=80.58 ps=80.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 460 370 0 1 {name=l37 sig_type=std_logic lab=clock_out}
C {lab_pin.sym} 420 340 0 0 {name=l38 sig_type=std_logic lab=driven_b}
C {lab_pin.sym} 460 310 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 340 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {hvt, 3 nA off at ff and 125 C against 5.5 uA for the regular device} 420 390 0 0 0.2 0.2 {}
T {WIRE LOAD ESTIMATE} 0 510 0 0 0.4 0.4 {}
C {capa.sym} 0 640 0 0 {name=cw_gated_b m=1 value=2f}
C {lab_pin.sym} 0 610 0 1 {name=l41 sig_type=std_logic lab=gated_b}
C {lab_pin.sym} 0 670 0 1 {name=l42 sig_type=std_logic lab=vss}
C {capa.sym} 440 640 0 0 {name=cw_gated m=1 value=3f}
C {lab_pin.sym} 440 610 0 1 {name=l43 sig_type=std_logic lab=gated}
C {lab_pin.sym} 440 670 0 1 {name=l44 sig_type=std_logic lab=vss}
C {capa.sym} 880 640 0 0 {name=cw_driven_b m=1 value=5f}
C {lab_pin.sym} 880 610 0 1 {name=l45 sig_type=std_logic lab=driven_b}
C {lab_pin.sym} 880 670 0 1 {name=l46 sig_type=std_logic lab=vss}
C {capa.sym} 1320 640 0 0 {name=cw_clock_out m=1 value=20f}
C {lab_pin.sym} 1320 610 0 1 {name=l47 sig_type=std_logic lab=clock_out}
C {lab_pin.sym} 1320 670 0 1 {name=l48 sig_type=std_logic lab=vss}
