v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -440 -300 0 0 {name=p1 lab=vref}
C {ipin.sym} -440 -260 0 0 {name=p2 lab=sense}
C {opin.sym} -440 -220 0 0 {name=p3 lab=vswitch}
C {ipin.sym} -440 -180 0 0 {name=p4 lab=ibias}
C {ipin.sym} -440 -140 0 0 {name=p5 lab=core_on}
C {ipin.sym} -440 -100 0 0 {name=p6 lab=core_off}
C {iopin.sym} -440 -60 0 0 {name=p7 lab=vdd}
C {iopin.sym} -440 -20 0 0 {name=p8 lab=vss}
T {BIAS} 0 -130 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=diode W=2 L=2 nf=1 mult=1 ad=0.580 as=0.580 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 440 0 0 0 {name=bias_copy W=2 L=2 nf=1 mult=1 ad=0.580 as=0.580 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 30 0 1 {name=l5 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 420 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 460 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 880 0 0 0 {name=bias_diode W=2 L=4 nf=1 mult=1 ad=0.580 as=0.580 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l9 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 860 0 0 0 {name=l10 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 900 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {ERROR AMPLIFIER} 0 170 0 0 0.4 0.4 {}
T {The divider tap is compared with vref, so the level is 29/24 of vref and
does not follow vdd.} 0 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 340 0 0 {name=tail W=4 L=4 nf=1 mult=1 ad=1.160 as=1.160 pd=8.58 ps=8.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 310 0 1 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 340 0 0 {name=l14 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 370 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 340 0 1 {name=l16 sig_type=std_logic lab=vss}
T {twice the diode, 1.1 uA for about 1 V/us of slew} -20 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 340 0 0 {name=input_feedback W=0.42 L=16 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 310 0 1 {name=l17 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 420 340 0 0 {name=l18 sig_type=std_logic lab=feedback}
C {lab_pin.sym} 460 370 0 1 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 460 340 0 1 {name=l20 sig_type=std_logic lab=vss}
T {strongly inverted, so gm is low and the loop slow and damped} 420 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 340 0 0 {name=input_reference W=0.42 L=16 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 310 0 1 {name=l21 sig_type=std_logic lab=gate_drive}
C {lab_pin.sym} 860 340 0 0 {name=l22 sig_type=std_logic lab=vref}
C {lab_pin.sym} 900 370 0 1 {name=l23 sig_type=std_logic lab=tail}
C {lab_pin.sym} 900 340 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 340 0 0 {name=load_diode W=2 L=2 nf=1 mult=1 ad=0.580 as=0.580 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1340 370 0 1 {name=l25 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1300 340 0 0 {name=l26 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1340 310 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 340 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {lvt, so the pair keeps its drain headroom at 1.62 V} 1300 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 340 0 0 {name=load_out W=2 L=2 nf=1 mult=1 ad=0.580 as=0.580 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 370 0 1 {name=l29 sig_type=std_logic lab=gate_drive}
C {lab_pin.sym} 1740 340 0 0 {name=l30 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1780 310 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 340 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {PASS DEVICE} 0 510 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 640 0 0 {name=cut W=4 L=0.15 nf=1 mult=1 ad=1.160 as=1.160 pd=8.58 ps=8.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l33 sig_type=std_logic lab=pass_source}
C {lab_pin.sym} -20 640 0 0 {name=l34 sig_type=std_logic lab=core_off}
C {lab_pin.sym} 20 610 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 640 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {hvt, holds the off leakage of the lvt pass} -20 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 640 0 0 {name=pass W=2 L=2 nf=1 mult=1 ad=0.580 as=0.580 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 670 0 1 {name=l37 sig_type=std_logic lab=vswitch}
C {lab_pin.sym} 420 640 0 0 {name=l38 sig_type=std_logic lab=gate_drive}
C {lab_pin.sym} 460 610 0 1 {name=l39 sig_type=std_logic lab=pass_source}
C {lab_pin.sym} 460 640 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {long, so it is off near Vsg = 0.1 V at fs and 125 C} 420 690 0 0 0.2 0.2 {}
T {COMPENSATION} 0 810 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 940 0 0 {name=null W=0.69 L=75.56 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 970 0 1 {name=l41 sig_type=std_logic lab=gate_drive}
C {lab_pin.sym} 0 910 0 1 {name=l42 sig_type=std_logic lab=zero}
C {lab_pin.sym} -20 940 0 0 {name=l43 sig_type=std_logic lab=vss}
T {about 1/gm of the pass device} -20 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 940 0 0 {name=miller W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 440 910 0 1 {name=l44 sig_type=std_logic lab=zero}
C {lab_pin.sym} 440 970 0 1 {name=l45 sig_type=std_logic lab=vswitch}
T {about 0.5 pF, unity gain near 0.4 MHz} 420 990 0 0 0.2 0.2 {}
T {DIVIDER} 0 1110 0 0 0.4 0.4 {}
T {29 units of 50 kOhm, 1 uA, tapped 24 units up. The top is a port of its own
(sense), joined to vswitch at the switch drivers, so that the loop can be
broken there.} 0 1140 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 1300 0 0 {name=divider0 W=0.69 L=105.29 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1330 0 1 {name=l46 sig_type=std_logic lab=sense}
C {lab_pin.sym} 0 1270 0 1 {name=l47 sig_type=std_logic lab=divider1}
C {lab_pin.sym} -20 1300 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 1300 0 0 {name=divider1 W=0.69 L=105.29 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 1330 0 1 {name=l49 sig_type=std_logic lab=divider1}
C {lab_pin.sym} 440 1270 0 1 {name=l50 sig_type=std_logic lab=divider2}
C {lab_pin.sym} 420 1300 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 880 1300 0 0 {name=divider2 W=0.69 L=105.29 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 880 1330 0 1 {name=l52 sig_type=std_logic lab=divider2}
C {lab_pin.sym} 880 1270 0 1 {name=l53 sig_type=std_logic lab=divider3}
C {lab_pin.sym} 860 1300 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1320 1300 0 0 {name=divider3 W=0.69 L=105.29 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1320 1330 0 1 {name=l55 sig_type=std_logic lab=divider3}
C {lab_pin.sym} 1320 1270 0 1 {name=l56 sig_type=std_logic lab=divider4}
C {lab_pin.sym} 1300 1300 0 0 {name=l57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1760 1300 0 0 {name=divider4 W=0.69 L=105.29 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1760 1330 0 1 {name=l58 sig_type=std_logic lab=divider4}
C {lab_pin.sym} 1760 1270 0 1 {name=l59 sig_type=std_logic lab=feedback}
C {lab_pin.sym} 1740 1300 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2200 1300 0 0 {name=divider5 W=0.69 L=105.29 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 1330 0 1 {name=l61 sig_type=std_logic lab=feedback}
C {lab_pin.sym} 2200 1270 0 1 {name=l62 sig_type=std_logic lab=divider6}
C {lab_pin.sym} 2180 1300 0 0 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2640 1300 0 0 {name=divider6 W=0.69 L=105.29 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2640 1330 0 1 {name=l64 sig_type=std_logic lab=divider6}
C {lab_pin.sym} 2640 1270 0 1 {name=l65 sig_type=std_logic lab=divider7}
C {lab_pin.sym} 2620 1300 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3080 1300 0 0 {name=divider7 W=0.69 L=105.29 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3080 1330 0 1 {name=l67 sig_type=std_logic lab=divider7}
C {lab_pin.sym} 3080 1270 0 1 {name=l68 sig_type=std_logic lab=divider8}
C {lab_pin.sym} 3060 1300 0 0 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1600 0 0 {name=divider8 W=0.69 L=105.29 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1630 0 1 {name=l70 sig_type=std_logic lab=divider8}
C {lab_pin.sym} 0 1570 0 1 {name=l71 sig_type=std_logic lab=divider9}
C {lab_pin.sym} -20 1600 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 1600 0 0 {name=divider9 W=0.69 L=105.29 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 1630 0 1 {name=l73 sig_type=std_logic lab=divider9}
C {lab_pin.sym} 440 1570 0 1 {name=l74 sig_type=std_logic lab=divider10}
C {lab_pin.sym} 420 1600 0 0 {name=l75 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 880 1600 0 0 {name=divider10 W=0.69 L=105.29 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 880 1630 0 1 {name=l76 sig_type=std_logic lab=divider10}
C {lab_pin.sym} 880 1570 0 1 {name=l77 sig_type=std_logic lab=divider11}
C {lab_pin.sym} 860 1600 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1320 1600 0 0 {name=divider11 W=0.69 L=105.29 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1320 1630 0 1 {name=l79 sig_type=std_logic lab=divider11}
C {lab_pin.sym} 1320 1570 0 1 {name=l80 sig_type=std_logic lab=divider12}
C {lab_pin.sym} 1300 1600 0 0 {name=l81 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1760 1600 0 0 {name=divider12 W=0.69 L=105.29 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1760 1630 0 1 {name=l82 sig_type=std_logic lab=divider12}
C {lab_pin.sym} 1760 1570 0 1 {name=l83 sig_type=std_logic lab=divider13}
C {lab_pin.sym} 1740 1600 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2200 1600 0 0 {name=divider13 W=0.69 L=105.29 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 1630 0 1 {name=l85 sig_type=std_logic lab=divider13}
C {lab_pin.sym} 2200 1570 0 1 {name=l86 sig_type=std_logic lab=divider14}
C {lab_pin.sym} 2180 1600 0 0 {name=l87 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2640 1600 0 0 {name=divider14 W=0.69 L=105.29 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2640 1630 0 1 {name=l88 sig_type=std_logic lab=divider14}
C {lab_pin.sym} 2640 1570 0 1 {name=l89 sig_type=std_logic lab=divider15}
C {lab_pin.sym} 2620 1600 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3080 1600 0 0 {name=divider15 W=0.69 L=105.29 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3080 1630 0 1 {name=l91 sig_type=std_logic lab=divider15}
C {lab_pin.sym} 3080 1570 0 1 {name=l92 sig_type=std_logic lab=divider16}
C {lab_pin.sym} 3060 1600 0 0 {name=l93 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1900 0 0 {name=divider16 W=0.69 L=105.29 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1930 0 1 {name=l94 sig_type=std_logic lab=divider16}
C {lab_pin.sym} 0 1870 0 1 {name=l95 sig_type=std_logic lab=divider17}
C {lab_pin.sym} -20 1900 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 1900 0 0 {name=divider17 W=0.69 L=105.29 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 1930 0 1 {name=l97 sig_type=std_logic lab=divider17}
C {lab_pin.sym} 440 1870 0 1 {name=l98 sig_type=std_logic lab=divider18}
C {lab_pin.sym} 420 1900 0 0 {name=l99 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 880 1900 0 0 {name=divider18 W=0.69 L=105.29 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 880 1930 0 1 {name=l100 sig_type=std_logic lab=divider18}
C {lab_pin.sym} 880 1870 0 1 {name=l101 sig_type=std_logic lab=divider19}
C {lab_pin.sym} 860 1900 0 0 {name=l102 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1320 1900 0 0 {name=divider19 W=0.69 L=105.29 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1320 1930 0 1 {name=l103 sig_type=std_logic lab=divider19}
C {lab_pin.sym} 1320 1870 0 1 {name=l104 sig_type=std_logic lab=divider20}
C {lab_pin.sym} 1300 1900 0 0 {name=l105 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1760 1900 0 0 {name=divider20 W=0.69 L=105.29 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1760 1930 0 1 {name=l106 sig_type=std_logic lab=divider20}
C {lab_pin.sym} 1760 1870 0 1 {name=l107 sig_type=std_logic lab=divider21}
C {lab_pin.sym} 1740 1900 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2200 1900 0 0 {name=divider21 W=0.69 L=105.29 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 1930 0 1 {name=l109 sig_type=std_logic lab=divider21}
C {lab_pin.sym} 2200 1870 0 1 {name=l110 sig_type=std_logic lab=divider22}
C {lab_pin.sym} 2180 1900 0 0 {name=l111 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2640 1900 0 0 {name=divider22 W=0.69 L=105.29 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2640 1930 0 1 {name=l112 sig_type=std_logic lab=divider22}
C {lab_pin.sym} 2640 1870 0 1 {name=l113 sig_type=std_logic lab=divider23}
C {lab_pin.sym} 2620 1900 0 0 {name=l114 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3080 1900 0 0 {name=divider23 W=0.69 L=105.29 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3080 1930 0 1 {name=l115 sig_type=std_logic lab=divider23}
C {lab_pin.sym} 3080 1870 0 1 {name=l116 sig_type=std_logic lab=divider24}
C {lab_pin.sym} 3060 1900 0 0 {name=l117 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 2200 0 0 {name=divider24 W=0.69 L=105.29 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2230 0 1 {name=l118 sig_type=std_logic lab=divider24}
C {lab_pin.sym} 0 2170 0 1 {name=l119 sig_type=std_logic lab=divider25}
C {lab_pin.sym} -20 2200 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 2200 0 0 {name=divider25 W=0.69 L=105.29 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 2230 0 1 {name=l121 sig_type=std_logic lab=divider25}
C {lab_pin.sym} 440 2170 0 1 {name=l122 sig_type=std_logic lab=divider26}
C {lab_pin.sym} 420 2200 0 0 {name=l123 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 880 2200 0 0 {name=divider26 W=0.69 L=105.29 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 880 2230 0 1 {name=l124 sig_type=std_logic lab=divider26}
C {lab_pin.sym} 880 2170 0 1 {name=l125 sig_type=std_logic lab=divider27}
C {lab_pin.sym} 860 2200 0 0 {name=l126 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1320 2200 0 0 {name=divider27 W=0.69 L=105.29 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1320 2230 0 1 {name=l127 sig_type=std_logic lab=divider27}
C {lab_pin.sym} 1320 2170 0 1 {name=l128 sig_type=std_logic lab=divider28}
C {lab_pin.sym} 1300 2200 0 0 {name=l129 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1760 2200 0 0 {name=divider28 W=0.69 L=105.29 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1760 2230 0 1 {name=l130 sig_type=std_logic lab=divider28}
C {lab_pin.sym} 1760 2170 0 1 {name=l131 sig_type=std_logic lab=divider_bottom}
C {lab_pin.sym} 1740 2200 0 0 {name=l132 sig_type=std_logic lab=vss}
T {POWER-DOWN} 0 2370 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 2500 0 0 {name=park_ibias W=1 L=0.15 nf=1 mult=1 ad=0.290 as=0.290 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 2530 0 1 {name=l133 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 2500 0 0 {name=l134 sig_type=std_logic lab=core_on}
C {lab_pin.sym} 20 2470 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2500 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 440 2500 0 0 {name=park_nbias W=1 L=1 nf=1 mult=1 ad=0.290 as=0.290 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 2470 0 1 {name=l137 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 420 2500 0 0 {name=l138 sig_type=std_logic lab=core_off}
C {lab_pin.sym} 460 2530 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 2500 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 880 2500 0 0 {name=park_gate W=1 L=0.15 nf=1 mult=1 ad=0.290 as=0.290 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 900 2530 0 1 {name=l141 sig_type=std_logic lab=gate_drive}
C {lab_pin.sym} 860 2500 0 0 {name=l142 sig_type=std_logic lab=core_on}
C {lab_pin.sym} 900 2470 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 2500 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1320 2500 0 0 {name=park_mirror W=1 L=0.15 nf=1 mult=1 ad=0.290 as=0.290 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1340 2530 0 1 {name=l145 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1300 2500 0 0 {name=l146 sig_type=std_logic lab=core_on}
C {lab_pin.sym} 1340 2470 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 2500 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 2500 0 0 {name=divider_cut W=1 L=1 nf=1 mult=1 ad=0.290 as=0.290 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 2470 0 1 {name=l149 sig_type=std_logic lab=divider_bottom}
C {lab_pin.sym} 1740 2500 0 0 {name=l150 sig_type=std_logic lab=core_on}
C {lab_pin.sym} 1780 2530 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 2500 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2200 2500 0 0 {name=park_output W=1 L=0.15 nf=1 mult=1 ad=0.290 as=0.290 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2220 2530 0 1 {name=l153 sig_type=std_logic lab=vswitch}
C {lab_pin.sym} 2180 2500 0 0 {name=l154 sig_type=std_logic lab=core_on}
C {lab_pin.sym} 2220 2470 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 2500 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {parked high, so the start is a short fall to the level and not a slew up} 2180 2550 0 0 0.2 0.2 {}
T {WIRE LOAD ESTIMATE} 0 2670 0 0 0.4 0.4 {}
C {capa.sym} 0 2800 0 0 {name=cw_nbias m=1 value=3f}
C {lab_pin.sym} 0 2770 0 1 {name=l157 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 0 2830 0 1 {name=l158 sig_type=std_logic lab=vss}
C {capa.sym} 440 2800 0 0 {name=cw_tail m=1 value=3f}
C {lab_pin.sym} 440 2770 0 1 {name=l159 sig_type=std_logic lab=tail}
C {lab_pin.sym} 440 2830 0 1 {name=l160 sig_type=std_logic lab=vss}
C {capa.sym} 880 2800 0 0 {name=cw_mirror m=1 value=3f}
C {lab_pin.sym} 880 2770 0 1 {name=l161 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 880 2830 0 1 {name=l162 sig_type=std_logic lab=vss}
C {capa.sym} 1320 2800 0 0 {name=cw_gate_drive m=1 value=5f}
C {lab_pin.sym} 1320 2770 0 1 {name=l163 sig_type=std_logic lab=gate_drive}
C {lab_pin.sym} 1320 2830 0 1 {name=l164 sig_type=std_logic lab=vss}
C {capa.sym} 1760 2800 0 0 {name=cw_zero m=1 value=3f}
C {lab_pin.sym} 1760 2770 0 1 {name=l165 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1760 2830 0 1 {name=l166 sig_type=std_logic lab=vss}
C {capa.sym} 2200 2800 0 0 {name=cw_feedback m=1 value=5f}
C {lab_pin.sym} 2200 2770 0 1 {name=l167 sig_type=std_logic lab=feedback}
C {lab_pin.sym} 2200 2830 0 1 {name=l168 sig_type=std_logic lab=vss}
C {capa.sym} 2640 2800 0 0 {name=cw_sense m=1 value=5f}
C {lab_pin.sym} 2640 2770 0 1 {name=l169 sig_type=std_logic lab=sense}
C {lab_pin.sym} 2640 2830 0 1 {name=l170 sig_type=std_logic lab=vss}
C {capa.sym} 3080 2800 0 0 {name=cw_pass_source m=1 value=2f}
C {lab_pin.sym} 3080 2770 0 1 {name=l171 sig_type=std_logic lab=pass_source}
C {lab_pin.sym} 3080 2830 0 1 {name=l172 sig_type=std_logic lab=vss}
C {capa.sym} 0 3100 0 0 {name=cw_vswitch m=1 value=40f}
C {lab_pin.sym} 0 3070 0 1 {name=l173 sig_type=std_logic lab=vswitch}
C {lab_pin.sym} 0 3130 0 1 {name=l174 sig_type=std_logic lab=vss}
T {the run to the array's switch drivers} -20 3150 0 0 0.2 0.2 {}
