Comparator: ramp loading, delay and offset
==========================================

The comparator (``cells/comparator.sch``) is a folded cascode. A
pfet_01v8_lvt pair (W 96, L 2, body on the tail) on a 6-unit tail folds into
two nfet_01v8 sinks (W 64, L 4) of 7 units each, so that each sink carries
more than the whole tail. NMOS lvt cascodes (W 24, L 1) hold the input
drains near 0.1 V and pass the fold currents up into two res_high_po loads
(about 78 kOhm). The fold nodes swing little about their balance point and
feed an NMOS pair with an lvt PMOS mirror (second stage). Two inverters
restore the edge into the latch. One unit is the ``ibias`` current, 1.09 uA
at tt (``signoff sim signoff/festrimclock.toml bias --corner tt``, 1.61 uA
at fast).

=========  =====  ============================================
port       dir    use
=========  =====  ============================================
inp        in     ramp, 0 V to V1
inn        in     threshold V1
out        out    set or reset of the latch, high after the crossing
ibias      in     nfet sink of the bias block
core_on    in     low while powered down
core_off   in     high while powered down
=========  =====  ============================================

Input drains and ramp loading
-----------------------------

The input drains must stay below the ramp's lowest voltage plus the lvt
threshold, which is about 0.15 V at ff and 125 C. The cascode gate is a
diode (nfet_01v8, W 6, L 1) fed with one unit, so the drains sit at the
difference of a regular and an lvt gate-source voltage, which falls slightly
with temperature. The sink gate comes from a replica stack (lvt cascode and
a sink copy, fed with two units) held at the same drain voltage, so the
sinks keep their ratio to the tail although they sit at the edge of
saturation. While the ramp is low the ramp-side cascode carries only one
unit and its drain rises by about 50 mV. We read these levels with the
ramp at ground, 2 us after enable (scratch copy of the delay run, inn
through 20 kOhm):

==========  =============  ============
corner      ramp-side [V]  V1-side [V]
==========  =============  ============
tt, 27 C    0.128          0.076
tt, 125 C   0.113          0.067
ff, 27 C    0.138          0.081
ff, 125 C   0.123          0.073
==========  =============  ============

``benches/comparator_charge.py`` measures the charge that one comparator
draws from its ramp. The comparator runs with its real bias block and
latch load, the second comparator sits on the same threshold with its ramp
at ground, inp is driven by an ideal PWL from 0 to 0.5 V in 500 ns, and the
charge is the integral of that source's current over the ramp. The
residual is the departure from the straight line through the 27 and 125 C
values. The script also prints the mean current that the threshold source
absorbs during the ramp (``push_na``). With ``--string`` inn is fed through
20 kOhm and 1 pF instead of an ideal 0.5 V.

Before, the first-cut comparator (``python3 benches/comparator_charge.py
--cell NETLIST --corners tt,ff`` on the former netlist, inn ideal):

======  ======  =======  =======  =======  =======  =======
corner   -40 C   -10 C    27 C     60 C     90 C    125 C
======  ======  =======  =======  =======  =======  =======
tt      81.2    112.1    152.2    187.3    216.3    245.2
ff      134.0   168.1    207.9    238.6    261.5    281.7
======  ======  =======  =======  =======  =======  =======

The worst residual was 7.5 fC at tt and 23.4 fC at ff. After
(``python3 benches/comparator_charge.py``, inn ideal, charge in fC,
residual in parentheses):

======  =============  =============  ======  =============  =============  ======
corner  -40 C          -10 C          27 C    60 C           90 C           125 C
======  =============  =============  ======  =============  =============  ======
tt      18.85 (+0.30)  21.19 (+0.22)  23.96   26.42 (-0.20)  28.76 (-0.27)  31.86
ss      17.93 (+0.17)  19.94 (+0.14)  22.33   24.46 (-0.12)  26.47 (-0.14)  29.00
ff      20.44 (+1.97)  23.19 (+1.12)  26.52   29.59 (-0.90)  32.81 (-1.29)  38.30
======  =============  =============  ======  =============  =============  ======

The worst residual is 1.97 fC, at ff and -40 C, just inside 2 fC. The
charge is now mostly the part released at the crossing and its linear
part is left to the tap trim. With ``--string`` the residuals are the same
within 0.03 fC. The V1-side device pushes 362 to 390 nA into the threshold
while the ramp rises, against 75 to 167 nA for the first cut in the same
run, because its gate area doubled for the offset. Behind 20 kOhm that holds
the threshold 6.5 mV above the source, changing by 0.7 mV from -40 to
125 C at tt (``--string``). The threshold drive must therefore stay
below about 20 kOhm, or be buffered.

Delay and offset
----------------

``delay_ns`` and ``offset_mv`` of ``benches/comparator.sp`` (schematic,
``signoff sim signoff/festrimclock.toml comparator --corner CORNER --at
temp=-40,27,125 --samples 0``), delay in ns and the offset of the slow ramp
in mV:

======  ==============  ==============  ==============
corner  -40 C           27 C            125 C
======  ==============  ==============  ==============
tt      14.69 / -1.14   17.07 / -0.66   19.56 / -0.55
slow    20.60 / -0.51   21.16 / -0.39   22.65 / -0.32
fast    11.83 / -1.05   14.49 / -0.72   16.99 / -0.68
======  ==============  ==============  ==============

The fast corner now gives an offset at every temperature, so the early
trip of the first cut is gone. The delay misses 10 ns at every corner and
changes by 4.9 ns over temperature at tt (see the attempts below). The
offset sigma over 30 fixed seeds is 1.42 mV at tt and 27 C (``signoff sim
signoff/festrimclock.toml comparator --corner tt --samples 30``). It grows
hot, because the sinks leave saturation: an earlier variant with the same
input pair gave 1.52 mV at 27 C and 3.07 mV at 125 C in a 30-seed run at
each temperature.

One comparator draws 24.3 uA from vdd at tt and 27 C with its ramp at
ground, including its own bias diode (scratch deck), and 20.3 uA at slow.

Power-down
----------

In power-down ``ibias`` and ``mirror2`` are pulled to vdd by hvt PMOS,
the sink and cascode gates, both fold nodes and ``second`` are pulled to
ground, and an hvt PMOS opens the top of the fold loads. ``out`` is then
low. The fold loads must be opened, because with them at vdd the second
pair conducts from ``mirror2`` into the parked ``second`` (98 uA in a first
trial). Every device with the supply across it is hvt, at least 1 um long,
or in an off stack. An operating point at ff, 1.98 V and 125 C with
core_off high and the bias block off gives 9.0 nA into the comparator's
supply, with inn at 0 or 0.5 V (scratch deck, schematic).

Design failures met
-------------------

- Sinks in triode. In the first trials the input drains sat near 50 mV.
  The sinks' output conductance then equalled the cascodes'
  transconductance, so half of the signal was lost (first-stage gain 2.1).
  At 70 to 90 mV (attempt 1 below) the sinks' gds was still half the
  pair's gm, and the cascodes' threshold mismatch reached the input
  through it: 2.71 mV of offset sigma over 30 seeds. The cascode diode and
  the replica were resized to hold the drains near 0.08 V at balance, and
  the sinks were lengthened to L 4, where their gds falls to about a tenth
  of their gm.
- Drains too high. With 0.24 V on the ramp-side drain at ff and 125 C
  the charge bent up hot (48 fC at 125 C against 22 fC at 27 C). A lvt
  cascode diode gives a drain voltage that rises with temperature, so the
  diode is now a regular nfet.
- Early trip at fast and -40 C. The rest level of ``second`` sat near the
  trip of the inverter that follows it. The third stage now has a strong
  hvt PMOS (W 1, L 0.15) against a weak NMOS (W 0.42, L 1), which puts its
  trip well above that rest level at every corner.
- Replica density. With the replica cascode at twice the cascodes' current
  density the sinks ran 28% above their ratio and the comparator drew
  28 uA at tt. The replica cascode now matches the cascodes' density.
- Slow sink-gate settling. The sink gates carry about 4 pF. On one unit of
  feed the gate had not settled 2 us after enable at ss and -40 C. The
  feed is now two units, and the gate settles within 1% in 1.22 us at slow
  and -40 C and 0.94 us at tt (scratch copy of the delay run). Until then
  ``out`` is high, because the sinks can't yet take the tail. The
  comparator bench holds the latch clear until 1.4 us after enable, and
  in a 30-seed run at slow and -40 C of an earlier variant with the same
  feed one sample set the latch when the clear was released. This start-up
  assertion is open. The wake-up sequence must hold the latch clear until
  the comparators have settled, or the sink gate needs a start-up charge.

Attempts on the delay
---------------------

The delay target (about 6 ns, at most 8 ns, at most 2 ns of change over
temperature) is not met. The delay is set by three lags in series, each of
which grows with the device sizes that the offset needs: the input drain
node (cascode gate and sink drain capacitance against the cascode gm), the
fold node (78 kOhm against about 50 fF), and the second stage, whose
output must slew about 0.5 V on 3 units of current. Scratch figures below
come from a copy of the delay run of ``benches/comparator.sp`` with inn fed
through 20 kOhm and 1 pF, at tt and 27 C; signoff figures name their run.

1. Small devices for speed (input W 72, L 2; sinks W 40, L 3; cascodes
   W 12, L 1; second pair W 2, L 1; lvt mirror W 2, L 1). ``signoff sim
   signoff/festrimclock.toml comparator --corner tt --samples 30``:
   12.4 ns and 2.71 mV offset sigma. The second-stage mirror (1.7 mV
   estimated from the operating point) and the cascodes through the triode
   sinks (1.1 mV) dominated.
2. A larger second stage (pair W 4, L 2; mirror W 4, L 4) and sinks W 60,
   L 4: 23.2 ns (scratch), because the mirror pole slowed the second stage.
3. More first-stage gain (loads 170 um long, gain 5.0) with a second stage
   of W 3: 17.0 ns at tt and 20.3 ns at slow (scratch), with an estimated
   offset sigma of 2.2 mV.

The design kept has the loads and the second stage of attempt 1 scaled up
(second pair W 4, L 1; mirror W 2, L 2; 3 units) and the larger input
pair, sinks and cascodes that the offset needs. The next step is a second
stage that swings less (a clamp on ``second`` referred to the trip of the
third stage) and more current in the second stage within the 25 uA line.

Layout
------

``layout/comparator.tcl`` draws the block with the kit's generators
(``make layout``, plot in ``doc/plots/layout_comparator.png``). The PMOS
devices and the fold loads sit in a row above one channel of metal3
tracks, and the NMOS devices in a row below a second channel, one track a
net in each. A net that both rows use is joined between its two tracks by
a metal2 link placed near its devices. The tracks are ordered so that the
fold nodes, the input drains and the nodes of the second stage and the
inverters are not neighbours.

The matched devices are split into fingers that share one guard ring, in
the order a b b a a b b a, with a dummy at each end whose terminals are all
on the body net:

==========  ===============  ===========================
devices     fingers a side   body and dummies
==========  ===============  ===========================
input pair  8 of W 12, L 2   well on ``tail``
sinks       4 of W 16, L 4   ``vss``
cascodes    4 of W 6, L 1    ``vss``
==========  ===============  ===========================

The schematic keeps one device a side, since LVS merges the parallel
fingers. For the layout the fold loads became res_high_po of W 0.69, the
narrowest width that the kit draws, with L 170.42 for the same 80.9 kOhm
at tt. Each is a snake of 9 segments of 18.99 um, which Magic extracts as
L 170.43. The wire-load estimates were removed, because the extraction
carries the real wiring. On the schematic the macro's comparator bench
then gives 16.13 ns and -0.66 mV at tt, against 17.07 ns and -0.66 mV
before (``signoff sim signoff/festrimclock.toml comparator --corner tt
--schematic``).

``signoff/comparator.toml`` signs the block off alone with
``benches/comparator_alone.sp``, where inn comes through 20 kOhm and 1 pF,
ibias is a 1.1 uA sink and out drives one minimum inverter. Figures of
``signoff run signoff/comparator.toml`` on the extracted layout:

=====================  ======  ======  ======  ==============
figure                 tt      slow    fast    limit
=====================  ======  ======  ======  ==============
delay [ns]             24.50   26.76   26.62   at most 10
offset sigma [mV]      1.89                    at most 2.0
=====================  ======  ======  ======  ==============

The same bench gives 15.65 ns at tt on the schematic, so the wiring adds
about 9 ns. Most of it is the capacitance of the fold nodes (about 10 fF
each to vss and 6 fF to ``cascode_gate``) and of the input drains (more than
50 fF each), whose tracks span the finger rows. The offset sigma of the
extracted layout is also higher than the schematic's 1.39 mV in the macro
bench, which leaves little margin to 2 mV. DRC (KLayout and Magic) is
clean, LVS matches, and the planted fault
``tests/faults/comparator_pair_contact.patch`` (one input finger's drain
via left out) is caught by LVS.
