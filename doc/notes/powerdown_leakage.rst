Power-down current at the fast corner
=====================================

Design
------

With enable low the core's park devices hold every bias node, both ramps
and the SR latch, and the qualifier sits behind its pfet_01v8_hvt header
with its supply emptied. What is left is the leakage of every device that
has the supply across it. At ff and 125 C a regular pfet_01v8 at 0.15 um
leaks about 200 nA per um of width, against about 1 nA for pfet_01v8_hvt
and 0.05 nA for pfet_01v8 at 0.25 um (op run of single devices with
Vds = 1.98 V, ``kit_header("ff", "low", "low", 125, 1.98)``). nfet_01v8 at
0.15 um leaks under 0.5 nA per um there. Every PMOS of the clock driver,
the power switch and the SR latch is therefore pfet_01v8_hvt, and the
long devices (0.5 um and up) stay regular.

The supply bench runs the whole macro with the qualifier's gate-level
netlist (``make qualifier-gates``: yosys onto sky130_fd_sc_hd, then the
kit's cell SPICE) behind its header, from enable low at t = 0 through a
wake-up, and takes the off current from 12 to 14 us, 4 us after enable
falls. The cells' wells sit on the switched supply.

Result
------

``signoff sim signoff/festrimclock.toml supply --corner fast`` (schematic,
with the comparator of the same tree) gives 108.6 nA against 1000 nA. The
split comes from ``python3 benches/supply_split.py RUN OUT``, which reruns
the same deck with a 0 V source on each block's vdd and one on the
qualifier's switched supply.

===================  ======================================================  =========  ==========================
block                devices off with the supply across them                 off (nA)   budget line
===================  ======================================================  =========  ==========================
ota                  park devices                                            66.2       analog, 300
ramp                 park nfets (0.5 um), lvt mirror at Vgs = 0 (6 um long)   11.0       analog
comparator (each)    owned by the comparator design                          9.1        analog
bias                 park devices, start-up load (20 um long)                3.0        analog
sr_latch             hvt pull-ups of q, qb and the hold NOR                  0.8        analog
tap_string           cut switches                                            0.3        analog
composite_resistor   unit switches                                           0.1        analog
clock_driver         stage 3 and stage 1 pfet_01v8_hvt, stage 2 nfet,        6.0        driver and clamps, 100
                     NAND pull-down stack
power_switch         header (hvt, 4 um), on_p, good_inv_p, clear_p,          3.1        switch and detector, 150,
                     gate_inv_p, ready_inv_p (all hvt), enable NOR stack                and header, 200
qualifier            10 sc_hd cells behind the header, supply at 1 uV        under 0.1  qualifier, 200
===================  ======================================================  =========  ==========================

The analog line holds 99 nA of its 300 nA. An earlier run of the same
bench, with the previous comparator, gave 865.8 nA, of which 775 nA were
the two comparators.

The OTA's park devices leak 66 nA, two thirds of the analog figure. They
can stay as they are.

Attempts
--------

The first cut drew 8747 nA at ff and 125 C. The clock driver took 5967 nA,
almost all of it in its 32 um regular output PMOS (5550 nA alone in the
single-device run), and the power switch took 1966 nA in its regular
0.15 um inverter pull-ups (on_p at 4 um, ready_inv_p at 4 um, the 2 um
inverters of the clamps and power_good). Moving those PMOS to hvt at 0.15 um
keeps their drive within about two thirds of the regular device and cuts
their leakage by about 200 times. The driver's output PMOS went from 32 to
40 um and the inverter pull-ups from twice to three times their NMOS to win
back the edge. clock_out then rises in 0.21 ns and falls in 0.13 ns
(10 to 90%) into 0.5 pF at tt, and the duty cycle reads 50.02%, 50.05% and
49.97% at tt, slow and fast (oscillator bench).

Weak pull-up bin
----------------

pfet_01v8 at W 0.42, L 20 (the bias start-up load and the supply detector
load) fails BSIM4's parameter check at ss (``Fatal: Pclm = -0.00102 is not
positive``), which ng_nomodcheck hides. W 0.5, L 20 passes at tt, ss, ff,
fs and sf in an op run without ng_nomodcheck and carries about the same
current (0.57 to 0.71 uA at 0.9 V), so both loads use it. The bias bench
still starts in 0.33, 0.56 and 0.71 us at slow, tt and fast. As a check,
the slow run's deck and cells (``run.sp`` and ``cells.spice`` of
``signoff sim signoff/festrimclock.toml bias --corner slow``) were run by
hand with a .spiceinit holding only ``set num_threads=1``. ngspice reported
no parameter error and printed startup_us = 0.30 (the difference from 0.33
comes from signoff's other .spiceinit options).
