v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -440 -300 0 0 {name=p1 lab=enable}
C {ipin.sym} -440 -260 0 0 {name=p2 lab=gate_open_logic}
C {ipin.sym} -440 -220 0 0 {name=p3 lab=clock_ready_logic}
C {opin.sym} -440 -180 0 0 {name=p4 lab=power_good}
C {opin.sym} -440 -140 0 0 {name=p5 lab=core_on}
C {opin.sym} -440 -100 0 0 {name=p6 lab=core_off}
C {opin.sym} -440 -60 0 0 {name=p7 lab=gate_open}
C {opin.sym} -440 -20 0 0 {name=p8 lab=clock_ready}
C {opin.sym} -440 20 0 0 {name=p9 lab=latch_clear}
C {opin.sym} -440 60 0 0 {name=p10 lab=vdd_logic}
C {iopin.sym} -440 100 0 0 {name=p11 lab=vdd}
C {iopin.sym} -440 140 0 0 {name=p12 lab=vss}
T {CORE ENABLE (enable or gate_open)
Every PMOS that can sit off with the supply across it is hvt or long, because a regular 0.15 um PMOS leaks about 200 nA per um at ff and 125 C.} 0 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=core_n1 W=1 L=0.15 nf=1 mult=1 ad=0.290 as=0.290 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l1 sig_type=std_logic lab=core_off}
C {lab_pin.sym} -20 40 0 0 {name=l2 sig_type=std_logic lab=enable}
C {lab_pin.sym} 20 70 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 40 0 1 {name=l4 sig_type=std_logic lab=vss}
T {minimum length, a 1 ns enable edge passes in well under 1 ns} -20 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 40 0 0 {name=core_n2 W=1 L=0.15 nf=1 mult=1 ad=0.290 as=0.290 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 10 0 1 {name=l5 sig_type=std_logic lab=core_off}
C {lab_pin.sym} 420 40 0 0 {name=l6 sig_type=std_logic lab=gate_open}
C {lab_pin.sym} 460 70 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 40 0 1 {name=l8 sig_type=std_logic lab=vss}
T {same as xcore_n1} 420 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 880 40 0 0 {name=core_p1 W=2 L=0.15 nf=1 mult=1 ad=0.580 as=0.580 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 900 70 0 1 {name=l9 sig_type=std_logic lab=core_stack}
C {lab_pin.sym} 860 40 0 0 {name=l10 sig_type=std_logic lab=enable}
C {lab_pin.sym} 900 10 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 40 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {two in series, so twice as wide} 860 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1320 40 0 0 {name=core_p2 W=2 L=0.15 nf=1 mult=1 ad=0.580 as=0.580 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1340 70 0 1 {name=l13 sig_type=std_logic lab=core_off}
C {lab_pin.sym} 1300 40 0 0 {name=l14 sig_type=std_logic lab=gate_open}
C {lab_pin.sym} 1340 10 0 1 {name=l15 sig_type=std_logic lab=core_stack}
C {lab_pin.sym} 1340 40 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {same as xcore_p1} 1300 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 40 0 0 {name=on_n W=2 L=0.15 nf=1 mult=1 ad=0.580 as=0.580 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 10 0 1 {name=l17 sig_type=std_logic lab=core_on}
C {lab_pin.sym} 1740 40 0 0 {name=l18 sig_type=std_logic lab=core_off}
C {lab_pin.sym} 1780 70 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 40 0 1 {name=l20 sig_type=std_logic lab=vss}
T {drives every park gate of the core} 1740 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2200 40 0 0 {name=on_p W=6 L=0.15 nf=1 mult=1 ad=1.740 as=1.740 pd=12.58 ps=12.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2220 70 0 1 {name=l21 sig_type=std_logic lab=core_on}
C {lab_pin.sym} 2180 40 0 0 {name=l22 sig_type=std_logic lab=core_off}
C {lab_pin.sym} 2220 10 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 40 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {hvt, off in power-down} 2180 90 0 0 0.2 0.2 {}
T {QUALIFIER HEADER} 0 210 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 340 0 0 {name=header W=4 L=0.15 nf=1 mult=1 ad=1.160 as=1.160 pd=8.58 ps=8.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l25 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} -20 340 0 0 {name=l26 sig_type=std_logic lab=core_off}
C {lab_pin.sym} 20 310 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 340 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {hvt, so its off leakage stays in the nA range at 125 C} -20 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 340 0 0 {name=discharge W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 310 0 1 {name=l29 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 420 340 0 0 {name=l30 sig_type=std_logic lab=core_off}
C {lab_pin.sym} 460 370 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 340 0 1 {name=l32 sig_type=std_logic lab=vss}
T {empties the switched supply, so every wake-up starts from zero} 420 390 0 0 0.2 0.2 {}
T {SUPPLY DETECTOR} 0 510 0 0 0.4 0.4 {}
T {RISING DELAY (about 500 ns)
POWER GOOD (delayed and supply_up)
LATCH CLEAR (power_good inverted)
The SR latch and both ramps stay in clear until power_good, about 500 ns after the qualifier supply is up and past the bias start-up.
OUTPUT CLAMPS (qualifier outputs and power_good)} 0 540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 740 0 0 {name=detect_load W=0.5 L=20 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l33 sig_type=std_logic lab=detect}
C {lab_pin.sym} -20 740 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 710 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 740 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {weak pull-up, 0.5 um because the 0.42 um bin fails the ss parameter check} -20 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 740 0 0 {name=detect_sense W=1 L=1 nf=1 mult=1 ad=0.290 as=0.290 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 710 0 1 {name=l37 sig_type=std_logic lab=detect}
C {lab_pin.sym} 420 740 0 0 {name=l38 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 460 770 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 740 0 1 {name=l40 sig_type=std_logic lab=vss}
T {wins once vdd_logic passes about 0.7 V} 420 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 740 0 0 {name=supply_up_n W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 710 0 1 {name=l41 sig_type=std_logic lab=supply_up}
C {lab_pin.sym} 860 740 0 0 {name=l42 sig_type=std_logic lab=detect}
C {lab_pin.sym} 900 770 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 740 0 1 {name=l44 sig_type=std_logic lab=vss}
T {minimum, it only feeds the delay resistor} 860 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 740 0 0 {name=supply_up_p W=0.42 L=1 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 770 0 1 {name=l45 sig_type=std_logic lab=supply_up}
C {lab_pin.sym} 1300 740 0 0 {name=l46 sig_type=std_logic lab=detect}
C {lab_pin.sym} 1340 710 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 740 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {long, so the trip point sits low} 1300 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1760 740 0 0 {name=delay_r W=1 L=2400 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1760 770 0 1 {name=l49 sig_type=std_logic lab=supply_up}
C {lab_pin.sym} 1760 710 0 1 {name=l50 sig_type=std_logic lab=delayed}
C {lab_pin.sym} 1740 740 0 0 {name=l51 sig_type=std_logic lab=vss}
T {about 790 kOhm, so the latch stays clear until both comparators have settled from power-down, about 0.9 us at slow} 1740 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 740 0 0 {name=delay_c W=20 L=20 nf=1 mult=1 ad=5.800 as=5.800 pd=40.58 ps=40.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 710 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 740 0 0 {name=l53 sig_type=std_logic lab=delayed}
C {lab_pin.sym} 2220 770 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 740 0 1 {name=l55 sig_type=std_logic lab=vss}
T {gate capacitor, about 3 pF} 2180 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2640 740 0 0 {name=delay_reset W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2660 710 0 1 {name=l56 sig_type=std_logic lab=delayed}
C {lab_pin.sym} 2620 740 0 0 {name=l57 sig_type=std_logic lab=detect}
C {lab_pin.sym} 2660 770 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2660 740 0 1 {name=l59 sig_type=std_logic lab=vss}
T {re-arms the delay within a few ns of a short enable low} 2620 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3080 740 0 0 {name=good_n1 W=1 L=0.15 nf=1 mult=1 ad=0.290 as=0.290 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3100 710 0 1 {name=l60 sig_type=std_logic lab=good_b}
C {lab_pin.sym} 3060 740 0 0 {name=l61 sig_type=std_logic lab=delayed}
C {lab_pin.sym} 3100 770 0 1 {name=l62 sig_type=std_logic lab=good_stack}
C {lab_pin.sym} 3100 740 0 1 {name=l63 sig_type=std_logic lab=vss}
T {two in series at 1 um, enough for the inverter gates} 3060 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=good_n2 W=1 L=0.15 nf=1 mult=1 ad=0.290 as=0.290 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l64 sig_type=std_logic lab=good_stack}
C {lab_pin.sym} -20 1040 0 0 {name=l65 sig_type=std_logic lab=supply_up}
C {lab_pin.sym} 20 1070 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1040 0 1 {name=l67 sig_type=std_logic lab=vss}
T {same as xgood_n1} -20 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 440 1040 0 0 {name=good_p1 W=1 L=0.15 nf=1 mult=1 ad=0.290 as=0.290 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 460 1070 0 1 {name=l68 sig_type=std_logic lab=good_b}
C {lab_pin.sym} 420 1040 0 0 {name=l69 sig_type=std_logic lab=delayed}
C {lab_pin.sym} 460 1010 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 1040 0 1 {name=l71 sig_type=std_logic lab=vdd}
T {parallel pull-ups at 1 um} 420 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 880 1040 0 0 {name=good_p2 W=1 L=0.15 nf=1 mult=1 ad=0.290 as=0.290 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 900 1070 0 1 {name=l72 sig_type=std_logic lab=good_b}
C {lab_pin.sym} 860 1040 0 0 {name=l73 sig_type=std_logic lab=supply_up}
C {lab_pin.sym} 900 1010 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 1040 0 1 {name=l75 sig_type=std_logic lab=vdd}
T {same as xgood_p1} 860 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1040 0 0 {name=good_inv_n W=1 L=0.15 nf=1 mult=1 ad=0.290 as=0.290 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 1010 0 1 {name=l76 sig_type=std_logic lab=power_good}
C {lab_pin.sym} 1300 1040 0 0 {name=l77 sig_type=std_logic lab=good_b}
C {lab_pin.sym} 1340 1070 0 1 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 1040 0 1 {name=l79 sig_type=std_logic lab=vss}
T {drives the bridge, both clamps and the latch clear inverter} 1300 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1760 1040 0 0 {name=good_inv_p W=3 L=0.15 nf=1 mult=1 ad=0.870 as=0.870 pd=6.58 ps=6.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1780 1070 0 1 {name=l80 sig_type=std_logic lab=power_good}
C {lab_pin.sym} 1740 1040 0 0 {name=l81 sig_type=std_logic lab=good_b}
C {lab_pin.sym} 1780 1010 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 1040 0 1 {name=l83 sig_type=std_logic lab=vdd}
T {hvt, off in power-down} 1740 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1040 0 0 {name=clear_n W=1 L=0.15 nf=1 mult=1 ad=0.290 as=0.290 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1010 0 1 {name=l84 sig_type=std_logic lab=latch_clear}
C {lab_pin.sym} 2180 1040 0 0 {name=l85 sig_type=std_logic lab=power_good}
C {lab_pin.sym} 2220 1070 0 1 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 1040 0 1 {name=l87 sig_type=std_logic lab=vss}
T {drives two latch gates, about 5 fF} 2180 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2640 1040 0 0 {name=clear_p W=3 L=0.15 nf=1 mult=1 ad=0.870 as=0.870 pd=6.58 ps=6.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2660 1070 0 1 {name=l88 sig_type=std_logic lab=latch_clear}
C {lab_pin.sym} 2620 1040 0 0 {name=l89 sig_type=std_logic lab=power_good}
C {lab_pin.sym} 2660 1010 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2660 1040 0 1 {name=l91 sig_type=std_logic lab=vdd}
T {hvt, three times the NMOS} 2620 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3080 1040 0 0 {name=gate_n1 W=1 L=0.15 nf=1 mult=1 ad=0.290 as=0.290 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3100 1010 0 1 {name=l92 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 3060 1040 0 0 {name=l93 sig_type=std_logic lab=gate_open_logic}
C {lab_pin.sym} 3100 1070 0 1 {name=l94 sig_type=std_logic lab=gate_stack}
C {lab_pin.sym} 3100 1040 0 1 {name=l95 sig_type=std_logic lab=vss}
T {two in series at 1 um, enough for the inverter gates} 3060 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1340 0 0 {name=gate_n2 W=1 L=0.15 nf=1 mult=1 ad=0.290 as=0.290 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1310 0 1 {name=l96 sig_type=std_logic lab=gate_stack}
C {lab_pin.sym} -20 1340 0 0 {name=l97 sig_type=std_logic lab=power_good}
C {lab_pin.sym} 20 1370 0 1 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1340 0 1 {name=l99 sig_type=std_logic lab=vss}
T {same as xgate_n1} -20 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 440 1340 0 0 {name=gate_p1 W=1 L=0.15 nf=1 mult=1 ad=0.290 as=0.290 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 460 1370 0 1 {name=l100 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 420 1340 0 0 {name=l101 sig_type=std_logic lab=gate_open_logic}
C {lab_pin.sym} 460 1310 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 1340 0 1 {name=l103 sig_type=std_logic lab=vdd}
T {parallel pull-ups at 1 um} 420 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 880 1340 0 0 {name=gate_p2 W=1 L=0.15 nf=1 mult=1 ad=0.290 as=0.290 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 900 1370 0 1 {name=l104 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 860 1340 0 0 {name=l105 sig_type=std_logic lab=power_good}
C {lab_pin.sym} 900 1310 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 1340 0 1 {name=l107 sig_type=std_logic lab=vdd}
T {same as xgate_p1} 860 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1340 0 0 {name=gate_inv_n W=1 L=0.15 nf=1 mult=1 ad=0.290 as=0.290 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 1310 0 1 {name=l108 sig_type=std_logic lab=gate_open}
C {lab_pin.sym} 1300 1340 0 0 {name=l109 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 1340 1370 0 1 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 1340 0 1 {name=l111 sig_type=std_logic lab=vss}
T {drives the driver NAND and the enable NOR, about 10 fF} 1300 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1760 1340 0 0 {name=gate_inv_p W=3 L=0.15 nf=1 mult=1 ad=0.870 as=0.870 pd=6.58 ps=6.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1780 1370 0 1 {name=l112 sig_type=std_logic lab=gate_open}
C {lab_pin.sym} 1740 1340 0 0 {name=l113 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 1780 1310 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 1340 0 1 {name=l115 sig_type=std_logic lab=vdd}
T {hvt, off in power-down} 1740 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1340 0 0 {name=ready_n1 W=1 L=0.15 nf=1 mult=1 ad=0.290 as=0.290 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1310 0 1 {name=l116 sig_type=std_logic lab=ready_b}
C {lab_pin.sym} 2180 1340 0 0 {name=l117 sig_type=std_logic lab=clock_ready_logic}
C {lab_pin.sym} 2220 1370 0 1 {name=l118 sig_type=std_logic lab=ready_stack}
C {lab_pin.sym} 2220 1340 0 1 {name=l119 sig_type=std_logic lab=vss}
T {two in series at 1 um, enough for the inverter gates} 2180 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2640 1340 0 0 {name=ready_n2 W=1 L=0.15 nf=1 mult=1 ad=0.290 as=0.290 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2660 1310 0 1 {name=l120 sig_type=std_logic lab=ready_stack}
C {lab_pin.sym} 2620 1340 0 0 {name=l121 sig_type=std_logic lab=power_good}
C {lab_pin.sym} 2660 1370 0 1 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2660 1340 0 1 {name=l123 sig_type=std_logic lab=vss}
T {same as xready_n1} 2620 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3080 1340 0 0 {name=ready_p1 W=1 L=0.15 nf=1 mult=1 ad=0.290 as=0.290 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 3100 1370 0 1 {name=l124 sig_type=std_logic lab=ready_b}
C {lab_pin.sym} 3060 1340 0 0 {name=l125 sig_type=std_logic lab=clock_ready_logic}
C {lab_pin.sym} 3100 1310 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3100 1340 0 1 {name=l127 sig_type=std_logic lab=vdd}
T {parallel pull-ups at 1 um} 3060 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1640 0 0 {name=ready_p2 W=1 L=0.15 nf=1 mult=1 ad=0.290 as=0.290 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 1670 0 1 {name=l128 sig_type=std_logic lab=ready_b}
C {lab_pin.sym} -20 1640 0 0 {name=l129 sig_type=std_logic lab=power_good}
C {lab_pin.sym} 20 1610 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1640 0 1 {name=l131 sig_type=std_logic lab=vdd}
T {same as xready_p1} -20 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 1640 0 0 {name=ready_inv_n W=2 L=0.15 nf=1 mult=1 ad=0.580 as=0.580 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 1610 0 1 {name=l132 sig_type=std_logic lab=clock_ready}
C {lab_pin.sym} 420 1640 0 0 {name=l133 sig_type=std_logic lab=ready_b}
C {lab_pin.sym} 460 1670 0 1 {name=l134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 1640 0 1 {name=l135 sig_type=std_logic lab=vss}
T {drives the output pin} 420 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 880 1640 0 0 {name=ready_inv_p W=6 L=0.15 nf=1 mult=1 ad=1.740 as=1.740 pd=12.58 ps=12.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 900 1670 0 1 {name=l136 sig_type=std_logic lab=clock_ready}
C {lab_pin.sym} 860 1640 0 0 {name=l137 sig_type=std_logic lab=ready_b}
C {lab_pin.sym} 900 1610 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 1640 0 1 {name=l139 sig_type=std_logic lab=vdd}
T {hvt, off in power-down} 860 1690 0 0 0.2 0.2 {}
T {WIRE LOAD ESTIMATE} 0 1810 0 0 0.4 0.4 {}
C {capa.sym} 0 1940 0 0 {name=cw_core_off m=1 value=10f}
C {lab_pin.sym} 0 1910 0 1 {name=l140 sig_type=std_logic lab=core_off}
C {lab_pin.sym} 0 1970 0 1 {name=l141 sig_type=std_logic lab=vss}
C {capa.sym} 440 1940 0 0 {name=cw_core_on m=1 value=20f}
C {lab_pin.sym} 440 1910 0 1 {name=l142 sig_type=std_logic lab=core_on}
C {lab_pin.sym} 440 1970 0 1 {name=l143 sig_type=std_logic lab=vss}
C {capa.sym} 880 1940 0 0 {name=cw_vdd_logic m=1 value=200f}
C {lab_pin.sym} 880 1910 0 1 {name=l144 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 880 1970 0 1 {name=l145 sig_type=std_logic lab=vss}
C {capa.sym} 1320 1940 0 0 {name=cw_detect m=1 value=1f}
C {lab_pin.sym} 1320 1910 0 1 {name=l146 sig_type=std_logic lab=detect}
C {lab_pin.sym} 1320 1970 0 1 {name=l147 sig_type=std_logic lab=vss}
C {capa.sym} 1760 1940 0 0 {name=cw_clock_ready m=1 value=20f}
C {lab_pin.sym} 1760 1910 0 1 {name=l148 sig_type=std_logic lab=clock_ready}
C {lab_pin.sym} 1760 1970 0 1 {name=l149 sig_type=std_logic lab=vss}
C {capa.sym} 2200 1940 0 0 {name=cw_latch_clear m=1 value=5f}
C {lab_pin.sym} 2200 1910 0 1 {name=l150 sig_type=std_logic lab=latch_clear}
C {lab_pin.sym} 2200 1970 0 1 {name=l151 sig_type=std_logic lab=vss}
