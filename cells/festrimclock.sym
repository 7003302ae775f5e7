v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* festrimclock: the SPICE macro of spice/festrimclock.spice"
}
V {}
S {}
E {}
L 4 -130 -180 130 -180 {}
L 4 130 -180 130 160 {}
L 4 130 160 -130 160 {}
L 4 -130 160 -130 -180 {}
L 4 -150 -160 -130 -160 {}
B 5 -152.5 -162.5 -147.5 -157.5 {name=vdd dir=inout}
T {vdd} -125 -166 0 0 0.2 0.2 {}
L 4 -150 -140 -130 -140 {}
B 5 -152.5 -142.5 -147.5 -137.5 {name=vss dir=inout}
T {vss} -125 -146 0 0 0.2 0.2 {}
L 4 -150 -120 -130 -120 {}
B 5 -152.5 -122.5 -147.5 -117.5 {name=vref dir=in}
T {vref} -125 -126 0 0 0.2 0.2 {}
L 4 -150 -100 -130 -100 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=enable dir=in}
T {enable} -125 -106 0 0 0.2 0.2 {}
L 4 -150 -80 -130 -80 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=f0 dir=in}
T {f0} -125 -86 0 0 0.2 0.2 {}
L 4 -150 -60 -130 -60 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=f1 dir=in}
T {f1} -125 -66 0 0 0.2 0.2 {}
L 4 -150 -40 -130 -40 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=f2 dir=in}
T {f2} -125 -46 0 0 0.2 0.2 {}
L 4 -150 -20 -130 -20 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=f3 dir=in}
T {f3} -125 -26 0 0 0.2 0.2 {}
L 4 -150 0 -130 0 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=f4 dir=in}
T {f4} -125 -6 0 0 0.2 0.2 {}
L 4 -150 20 -130 20 {}
B 5 -152.5 17.5 -147.5 22.5 {name=f5 dir=in}
T {f5} -125 14 0 0 0.2 0.2 {}
L 4 -150 40 -130 40 {}
B 5 -152.5 37.5 -147.5 42.5 {name=f6 dir=in}
T {f6} -125 34 0 0 0.2 0.2 {}
L 4 -150 60 -130 60 {}
B 5 -152.5 57.5 -147.5 62.5 {name=t0 dir=in}
T {t0} -125 54 0 0 0.2 0.2 {}
L 4 -150 80 -130 80 {}
B 5 -152.5 77.5 -147.5 82.5 {name=t1 dir=in}
T {t1} -125 74 0 0 0.2 0.2 {}
L 4 -150 100 -130 100 {}
B 5 -152.5 97.5 -147.5 102.5 {name=t2 dir=in}
T {t2} -125 94 0 0 0.2 0.2 {}
L 4 -150 120 -130 120 {}
B 5 -152.5 117.5 -147.5 122.5 {name=t3 dir=in}
T {t3} -125 114 0 0 0.2 0.2 {}
L 4 -150 140 -130 140 {}
B 5 -152.5 137.5 -147.5 142.5 {name=t4 dir=in}
T {t4} -125 134 0 0 0.2 0.2 {}
L 4 130 -20 150 -20 {}
B 5 147.5 -22.5 152.5 -17.5 {name=clock_out dir=out}
T {clock_out} 125 -26 0 1 0.2 0.2 {}
L 4 130 20 150 20 {}
B 5 147.5 17.5 152.5 22.5 {name=clock_ready dir=out}
T {clock_ready} 125 14 0 1 0.2 0.2 {}
T {@symname} 0 -205 0 0 0.3 0.3 {hcenter=true}
T {@name} 130 175 0 1 0.2 0.2 {}
T {1.000 MHz trimmed RC oscillator} 0 125 0 0 0.15 0.15 {hcenter=true}
