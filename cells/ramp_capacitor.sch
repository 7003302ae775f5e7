v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -440 -300 0 0 {name=p1 lab=ramp_a}
C {iopin.sym} -440 -260 0 0 {name=p2 lab=ramp_b}
C {iopin.sym} -440 -220 0 0 {name=p3 lab=vss}
T {RAMP A (8 units of 10.3 um by 10.3 um)
RAMP B (the same units, interleaved with ramp A in the layout)} 0 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 40 0 0 {name=unit_a0 W=10.3 L=10.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 10 0 1 {name=l1 sig_type=std_logic lab=ramp_a}
C {lab_pin.sym} 0 70 0 1 {name=l2 sig_type=std_logic lab=vss}
T {about 1.78 pF, sized so that the code range covers the slow and the fast corner with equal margin} -20 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 40 0 0 {name=unit_a1 W=10.3 L=10.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 440 10 0 1 {name=l3 sig_type=std_logic lab=ramp_a}
C {lab_pin.sym} 440 70 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 40 0 0 {name=unit_a2 W=10.3 L=10.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 880 10 0 1 {name=l5 sig_type=std_logic lab=ramp_a}
C {lab_pin.sym} 880 70 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 40 0 0 {name=unit_a3 W=10.3 L=10.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1320 10 0 1 {name=l7 sig_type=std_logic lab=ramp_a}
C {lab_pin.sym} 1320 70 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 40 0 0 {name=unit_a4 W=10.3 L=10.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1760 10 0 1 {name=l9 sig_type=std_logic lab=ramp_a}
C {lab_pin.sym} 1760 70 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 40 0 0 {name=unit_a5 W=10.3 L=10.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2200 10 0 1 {name=l11 sig_type=std_logic lab=ramp_a}
C {lab_pin.sym} 2200 70 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2640 40 0 0 {name=unit_a6 W=10.3 L=10.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2640 10 0 1 {name=l13 sig_type=std_logic lab=ramp_a}
C {lab_pin.sym} 2640 70 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3080 40 0 0 {name=unit_a7 W=10.3 L=10.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3080 10 0 1 {name=l15 sig_type=std_logic lab=ramp_a}
C {lab_pin.sym} 3080 70 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 340 0 0 {name=unit_b0 W=10.3 L=10.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 310 0 1 {name=l17 sig_type=std_logic lab=ramp_b}
C {lab_pin.sym} 0 370 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 340 0 0 {name=unit_b1 W=10.3 L=10.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 440 310 0 1 {name=l19 sig_type=std_logic lab=ramp_b}
C {lab_pin.sym} 440 370 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 340 0 0 {name=unit_b2 W=10.3 L=10.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 880 310 0 1 {name=l21 sig_type=std_logic lab=ramp_b}
C {lab_pin.sym} 880 370 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 340 0 0 {name=unit_b3 W=10.3 L=10.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1320 310 0 1 {name=l23 sig_type=std_logic lab=ramp_b}
C {lab_pin.sym} 1320 370 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 340 0 0 {name=unit_b4 W=10.3 L=10.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1760 310 0 1 {name=l25 sig_type=std_logic lab=ramp_b}
C {lab_pin.sym} 1760 370 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 340 0 0 {name=unit_b5 W=10.3 L=10.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2200 310 0 1 {name=l27 sig_type=std_logic lab=ramp_b}
C {lab_pin.sym} 2200 370 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2640 340 0 0 {name=unit_b6 W=10.3 L=10.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2640 310 0 1 {name=l29 sig_type=std_logic lab=ramp_b}
C {lab_pin.sym} 2640 370 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3080 340 0 0 {name=unit_b7 W=10.3 L=10.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3080 310 0 1 {name=l31 sig_type=std_logic lab=ramp_b}
C {lab_pin.sym} 3080 370 0 1 {name=l32 sig_type=std_logic lab=vss}
