v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SUPPLY AND REFERENCE
vref is driven through 1 kOhm, as in every bench.} -700 -260 0 0 0.25 0.25 {}
C {vsource.sym} -600 -100 0 0 {name=vsupply value=1.8 savecurrent=false}
C {lab_pin.sym} -600 -130 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -600 -70 0 0 {name=l2 sig_type=std_logic lab=0}
C {vsource.sym} -450 -100 0 0 {name=vreference value=1.2 savecurrent=false}
C {lab_pin.sym} -450 -130 0 0 {name=l3 sig_type=std_logic lab=vref_source}
C {lab_pin.sym} -450 -70 0 0 {name=l4 sig_type=std_logic lab=0}
C {res.sym} -330 -100 0 0 {name=rreference value=1k m=1}
C {lab_pin.sym} -330 -130 0 0 {name=l5 sig_type=std_logic lab=vref_source}
C {lab_pin.sym} -330 -70 0 0 {name=l6 sig_type=std_logic lab=vref}
T {ENABLE
Rises at 1 us with a 1 ns edge, through 1 kOhm.} -700 60 0 0 0.25 0.25 {}
C {vsource.sym} -600 150 0 0 {name=venable value="pwl 0 0 1u 0 1.001u 1.8" savecurrent=false}
C {lab_pin.sym} -600 120 0 0 {name=l7 sig_type=std_logic lab=enable_source}
C {lab_pin.sym} -600 180 0 0 {name=l8 sig_type=std_logic lab=0}
C {res.sym} -450 150 0 0 {name=renable value=1k m=1}
C {lab_pin.sym} -450 120 0 0 {name=l9 sig_type=std_logic lab=enable_source}
C {lab_pin.sym} -450 180 0 0 {name=l40 sig_type=std_logic lab=enable}
T {MACRO
Frequency code 47 and tap code 21, the codes that the trim bench found at tt,
are tied to the rails.} -150 -260 0 0 0.25 0.25 {}
C {festrimclock.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -150 -160 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -150 -140 0 0 {name=l11 sig_type=std_logic lab=0}
C {lab_pin.sym} -150 -120 0 0 {name=l12 sig_type=std_logic lab=vref}
C {lab_pin.sym} -150 -100 0 0 {name=l13 sig_type=std_logic lab=enable}
C {lab_pin.sym} -150 -80 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -150 -60 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -150 -40 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -150 -20 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -150 0 0 0 {name=l18 sig_type=std_logic lab=0}
C {lab_pin.sym} -150 20 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -150 40 0 0 {name=l20 sig_type=std_logic lab=0}
C {lab_pin.sym} -150 60 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -150 80 0 0 {name=l22 sig_type=std_logic lab=0}
C {lab_pin.sym} -150 100 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -150 120 0 0 {name=l24 sig_type=std_logic lab=0}
C {lab_pin.sym} -150 140 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 150 -20 0 1 {name=l26 sig_type=std_logic lab=clock_out}
C {lab_pin.sym} 150 20 0 1 {name=l27 sig_type=std_logic lab=clock_ready}
T {LOAD} 260 -60 0 0 0.25 0.25 {}
C {capa.sym} 300 50 0 0 {name=cload value=0.5p m=1}
C {lab_pin.sym} 300 20 0 1 {name=l41 sig_type=std_logic lab=clock_out}
C {lab_pin.sym} 300 80 0 1 {name=l42 sig_type=std_logic lab=0}
