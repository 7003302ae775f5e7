v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -440 -300 0 0 {name=p1 lab=ibias_ota}
C {opin.sym} -440 -260 0 0 {name=p2 lab=ibias_comp_a}
C {opin.sym} -440 -220 0 0 {name=p3 lab=ibias_comp_b}
C {opin.sym} -440 -200 0 0 {name=p8 lab=ibias_switch}
C {ipin.sym} -440 -180 0 0 {name=p4 lab=core_on}
C {ipin.sym} -440 -140 0 0 {name=p5 lab=core_off}
C {iopin.sym} -440 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -440 -60 0 0 {name=p7 lab=vss}
T {BETA MULTIPLIER} 0 -130 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=diode W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ngate}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {long, so the copies match at low Vds} -20 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 0 0 0 {name=wide1 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -30 0 1 {name=l5 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 420 0 0 0 {name=l6 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 460 30 0 1 {name=l7 sig_type=std_logic lab=source}
C {lab_pin.sym} 460 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {four units, K = 4} 420 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 0 0 0 {name=wide2 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l9 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 860 0 0 0 {name=l10 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 900 30 0 1 {name=l11 sig_type=std_logic lab=source}
C {lab_pin.sym} 900 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1320 0 0 0 {name=wide3 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 -30 0 1 {name=l13 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1300 0 0 0 {name=l14 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1340 30 0 1 {name=l15 sig_type=std_logic lab=source}
C {lab_pin.sym} 1340 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1760 0 0 0 {name=wide4 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -30 0 1 {name=l17 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1740 0 0 0 {name=l18 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1780 30 0 1 {name=l19 sig_type=std_logic lab=source}
C {lab_pin.sym} 1780 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2200 0 0 0 {name=degeneration W=1 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 30 0 1 {name=l21 sig_type=std_logic lab=source}
C {lab_pin.sym} 2200 -30 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 0 0 0 {name=l23 sig_type=std_logic lab=vss}
T {sets 1 uA per branch} 2180 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2640 0 0 0 {name=pmos_ref W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2660 30 0 1 {name=l24 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2620 0 0 0 {name=l25 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2660 -30 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2660 0 0 1 {name=l27 sig_type=std_logic lab=vdd}
T {lvt for headroom at 1.62 V} 2620 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3080 0 0 0 {name=pmos_copy W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3100 30 0 1 {name=l28 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 3060 0 0 0 {name=l29 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 3100 -30 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3100 0 0 1 {name=l31 sig_type=std_logic lab=vdd}
T {START-UP} 0 170 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=start_load W=0.5 L=20 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l32 sig_type=std_logic lab=kick}
C {lab_pin.sym} -20 300 0 0 {name=l33 sig_type=std_logic lab=core_off}
C {lab_pin.sym} 20 270 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 300 0 1 {name=l35 sig_type=std_logic lab=vdd}
T {weak, about 0.2 uA while running, 0.5 um because the 0.42 um bin fails the ss parameter check} -20 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 300 0 0 {name=start_sense W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 270 0 1 {name=l36 sig_type=std_logic lab=kick}
C {lab_pin.sym} 420 300 0 0 {name=l37 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 460 330 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 300 0 1 {name=l39 sig_type=std_logic lab=vss}
T {pulls kick low once ngate is up} 420 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 300 0 0 {name=start_kick W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 270 0 1 {name=l40 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 860 300 0 0 {name=l41 sig_type=std_logic lab=kick}
C {lab_pin.sym} 900 330 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 300 0 1 {name=l43 sig_type=std_logic lab=vss}
T {draws current through the PMOS diode from zero} 860 350 0 0 0.2 0.2 {}
T {OUTPUT SINKS} 0 470 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=sink_ota W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l44 sig_type=std_logic lab=ibias_ota}
C {lab_pin.sym} -20 600 0 0 {name=l45 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 20 630 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l47 sig_type=std_logic lab=vss}
T {1 uA into the OTA diode} -20 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 600 0 0 {name=sink_comp_a W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 570 0 1 {name=l48 sig_type=std_logic lab=ibias_comp_a}
C {lab_pin.sym} 420 600 0 0 {name=l49 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 460 630 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 600 0 1 {name=l51 sig_type=std_logic lab=vss}
T {1 uA into comparator A} 420 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 600 0 0 {name=sink_comp_b W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 570 0 1 {name=l52 sig_type=std_logic lab=ibias_comp_b}
C {lab_pin.sym} 860 600 0 0 {name=l53 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 900 630 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 600 0 1 {name=l55 sig_type=std_logic lab=vss}
T {1 uA into comparator B} 860 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 600 0 0 {name=sink_switch W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 570 0 1 {name=l159 sig_type=std_logic lab=ibias_switch}
C {lab_pin.sym} 1300 600 0 0 {name=l160 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1340 630 0 1 {name=l161 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 600 0 1 {name=l162 sig_type=std_logic lab=vss}
T {half a unit into the switch supply} 1300 650 0 0 0.2 0.2 {}
T {POWER-DOWN} 0 770 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=park_ngate W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l56 sig_type=std_logic lab=ngate}
C {lab_pin.sym} -20 900 0 0 {name=l57 sig_type=std_logic lab=core_off}
C {lab_pin.sym} 20 930 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 900 0 1 {name=l59 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 440 900 0 0 {name=park_pgate W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 930 0 1 {name=l60 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 420 900 0 0 {name=l61 sig_type=std_logic lab=core_on}
C {lab_pin.sym} 460 870 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 900 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 880 900 0 0 {name=park_kick W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 870 0 1 {name=l64 sig_type=std_logic lab=kick}
C {lab_pin.sym} 860 900 0 0 {name=l65 sig_type=std_logic lab=core_off}
C {lab_pin.sym} 900 930 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 900 0 1 {name=l67 sig_type=std_logic lab=vss}
T {WIRE LOAD ESTIMATE} 0 1070 0 0 0.4 0.4 {}
C {capa.sym} 0 1200 0 0 {name=cw_ngate m=1 value=8f}
C {lab_pin.sym} 0 1170 0 1 {name=l68 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 0 1230 0 1 {name=l69 sig_type=std_logic lab=vss}
C {capa.sym} 440 1200 0 0 {name=cw_pgate m=1 value=4f}
C {lab_pin.sym} 440 1170 0 1 {name=l70 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 440 1230 0 1 {name=l71 sig_type=std_logic lab=vss}
C {capa.sym} 880 1200 0 0 {name=cw_source m=1 value=2f}
C {lab_pin.sym} 880 1170 0 1 {name=l72 sig_type=std_logic lab=source}
C {lab_pin.sym} 880 1230 0 1 {name=l73 sig_type=std_logic lab=vss}
C {capa.sym} 1320 1200 0 0 {name=cw_kick m=1 value=1f}
C {lab_pin.sym} 1320 1170 0 1 {name=l74 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1320 1230 0 1 {name=l75 sig_type=std_logic lab=vss}
T {unit of K = 4} 860 50 0 0 0.2 0.2 {}
T {unit of K = 4} 1300 50 0 0 0.2 0.2 {}
T {unit of K = 4} 1740 50 0 0 0.2 0.2 {}
T {equal to xpmos_ref, K is set on the NMOS side} 3060 50 0 0 0.2 0.2 {}
T {holds the NMOS gates at ground while off} -20 950 0 0 0.2 0.2 {}
T {pulls the PMOS gates to vdd while off} 420 950 0 0 0.2 0.2 {}
T {keeps the start-up device off while off} 860 950 0 0 0.2 0.2 {}
