Comparator: delay, offset and ramp loading
==========================================

Each comparator decides only while its own ramp rises. The latch output that
holds that ramp at ground (clock_raw for comparator A, clock_raw_b for B)
parks it, so the active comparator can spend about 49 uA and the parked one
about 4 uA, about 26 uA each on average. ``cells/comparator.py`` types out
``cells/comparator.sch`` from the sizes at its top, and
``layout/comparator.tcl`` draws it.

=========  =====  ================================================
port       dir    use
=========  =====  ================================================
inp        in     ramp, 0 V to V1
inn        in     threshold V1
out        out    set or reset of the latch, high after the crossing
ibias      in     nfet sink of the bias block (one unit)
park       in     high while the comparator's own ramp is held
core_on    in     low while powered down
core_off   in     high while powered down
=========  =====  ================================================

Design
------

- Input stage: a pfet_01v8_lvt pair (W 150, L 1.28, 192 um2 a side, body on
  the tail) on an 11-unit tail folds into NMOS sinks of 13 units. The lvt
  cascodes (W 10, L 0.5) take their gates from the tail through a 110 kOhm
  res_high_po fed by the one tail unit that stays on while parked, so the
  input drains follow the lower input: about 0.13 V with the ramp at ground
  (0.09 V at ff and 125 C) and 0.3 to 0.45 V at the crossing. The input
  devices stay saturated over the ramp, and the sinks leave triode where the
  speed is needed.
- Fold loads of 50 kOhm (gain about 5) and a resistively loaded NMOS second
  stage (45 kOhm, gain about 3). Every node before the decision is a linear
  lag of about 1 ns.
- Output stage: an NMOS pair into two lvt diodes, whose unit copies pull
  ``decide`` up and, through an NMOS mirror, down. Both sides are copies of
  one unit, so the trip of ``decide`` is set by matching. Then the inverters
  ``sharp``, ``buffer`` and ``out``.
- Parking: hvt switches cut the switched tail, the loads and the output
  stage's supply, ``decide`` is parked high, and a one-unit feed keeps the
  sink line alive (three units while active), so waking recharges no large
  gate. ``out`` is held low for about 30 ns after park falls while the stages
  settle. ``idle_n1`` is weak (W 0.5, L 16), so a comparator parks about 6 ns
  after its own trip: parking on the latch's toggle alone gave a set pulse of
  0.45 ns at fast, which the latch and the qualifier's cells resolved wrongly
  in the 1 ns-step whole-circuit runs. The set pulse is now 6.1 ns at fast and
  10.7 ns at slow (macro bench, schematic).
- Power-down: every node is parked at a rail and every device with the supply
  across it is hvt, at least 1 um long or in an off stack. ``copy_switch``
  puts ``down_copy`` in an off stack, since without it 252 nA ran through the
  output mirror at ff, 1.98 V and 125 C; with it the comparator draws 2.55 nA
  there.

The delay is a chain of lags. Read on the schematic at tt from the
comparator's internal nodes (input crossing to each pair of nodes balancing):
input drains 1.5 ns, fold nodes 2.6 ns, second stage 3.4 ns, output mirror
3.9 ns, the inverter after ``decide`` 6.1 ns, out 6.2 ns. The input drains
carry the channel charge of the large pair (its Cgd alone is about 1 ns of
lag) and the fold node adds about 1 ns, so the first stage sets most of it.

Candidates
----------

Three topologies were simulated side by side on ``benches/comparator_alone.sp``
(schematic with estimated wire loads, ideal 1.1 uA bias sink), each over the
45 points of tt, slow, fast, sf and fs at -40, 27 and 125 C and 1.62, 1.8 and
1.98 V. The parked comparator was kept.

.. list-table::
   :header-rows: 1

   * - candidate
     - delay, 45 points
     - offset sigma (30 seeds)
     - charge residual
     - current at tt
     - verdict
   * - integrating node held at the trip of a replica of the output stage,
       folded input (no parking)
     - 13.0 to 18.2 ns
     - 1.45 mV
     - 3.83 fC at ff
     - 23 to 26 uA
     - the output stage needs 5.5 to 7.4 ns after its input trips, on about
       0.3 uA a pull-up unit
   * - folded input, two resistively loaded stages into a mirror output
       stage (no parking)
     - 6.04 to 9.36 ns
     - 2.03 mV
     - 3.76 fC at ff
     - 26.5 uA
     - 1.5 times the current reached 5.7 ns at tt, over the budget
   * - the same chain with the idle comparator parked (v15)
     - 5.01 to 7.67 ns
     - 1.32 mV (1.60 mV over 100 seeds)
     - 2.20 fC at ff
     - 55.0 active, 5.5 parked, 32.2 uA average
     - kept; 252 nA in power-down
   * - v15 with all resistors at W 0.35, narrower sinks (v16)
     - 4.91 to 7.34 ns
     - 1.83 mV
     - 2.69 fC at ff
     - 48.9 / 3.8 / 28.5 uA
     - offset too close to 2 mV once extracted
   * - v16 with W 0.69 resistors and W 6.86 sink units (v18, built)
     - 5.46 to 7.74 ns at 1.62 V
     - 1.65 mV
     - 2.33 fC at ff
     - about 49 / 4 / 26 uA
     - drawn

Each row's figures come from its own runs of ``signoff sim
sweeps/comparator_corners.toml comparator_alone --schematic`` and ``signoff
sim signoff/comparator.toml comparator_alone --schematic --samples 30``. A
larger output mirror and output pair (W 4, L 1) cut the offset sigma of v18 to
1.48 mV but made it 8.0 to 11.4 ns at 1.62 V, because ``decide`` then carries
four times the gate.

Ramp loading
------------

``benches/comparator_charge.py`` measures the charge that one comparator
draws from a 0 to 0.5 V ramp in 500 ns, with its real bias block and latch
load and the second comparator parked by the latch; the residual is the
departure from the straight line through the 27 and 125 C values. Schematic,
charge in fC with the residual in parentheses:

======  =============  =============  ======  =============  =============  ======
corner  -40 C          -10 C          27 C    60 C           90 C           125 C
======  =============  =============  ======  =============  =============  ======
tt      16.22 (+0.76)  18.31 (+0.45)  20.81   23.11 (-0.34)  25.40 (-0.44)  28.64
ss      15.50 (+0.47)  17.31 (+0.29)  19.45   21.43 (-0.20)  23.36 (-0.24)  25.91
ff      17.41 (+2.33)  19.87 (+1.29)  22.90   25.77 (-0.99)  28.86 (-1.40)  34.35
======  =============  =============  ======  =============  =============  ======

The worst residual is 2.33 fC at ff and -40 C, 0.33 fC over the plan's 2 fC.
At ff and 125 C the ramp-side device has only about 0.15 V of source-drain
voltage with the ramp at ground, so it sits near the edge of saturation at
the bottom of the ramp. The V1-side device pushes 370 to 392 nA into V1 while
the ramp rises.

The pair's capacitance also curves the ramp near the top: in the jitter
bench's run at tt the slope is 1.023 V/us at 0.1 V, 0.990 at 0.4 V and
0.926 V/us over the last 5 ns before the crossing, because with both inputs
near V1 the tail no longer follows the ramp alone. That charge is part of the
figures above, and the trim takes its linear part.

Figures of the drawn comparator
-------------------------------

``signoff run signoff/comparator.toml`` (extracted layout, inn through 20 kOhm
and 1 pF, ideal 1.1 uA sink, park falling when the delay ramp starts):

=====================  ======  ======  ======  ==============
figure                 tt      slow    fast    limit
=====================  ======  ======  ======  ==============
delay [ns]             7.85    7.54    9.07    at most 10
offset sigma [mV]      1.71                    at most 2.0
=====================  ======  ======  ======  ==============

In the macro's comparator bench (real bias block, both comparators and the
latch, delay to the latch toggle, comparators extracted) the delay is 8.61,
9.86 and 8.24 ns at tt, slow and fast. The slow corner is slower there
because the bias block gives only 0.755 uA at ss and -40 C against 1.09 uA at
tt.

The plan's target of 8 ns on the extracted comparator is met at tt and slow
in the comparator's own configuration, and missed at fast (9.07 ns) and in
the macro's bench (8.61 and 9.86 ns). The limit of 10 ns is met everywhere.
What sets the floor at these currents: the input drains' lag is the pair's
own Cgd and drain junction against the cascodes (about 1.5 ns at tt, twice
that hot), which the 192 um2 that the offset needs fixes; the rest of the
chain is four lags of about 1 ns on the currents that the 26 uA average
leaves. Twice the input gm per unit of drain capacitance, that is about twice
the first stage's current, would be needed for 6 ns hot.

Delay over temperature and supply, extracted (``make comparator-corners``,
alone bench), delay at 1.62 / 1.8 / 1.98 V, its spread, and the nominal
offset of the slow ramp:

.. list-table::
   :header-rows: 1

   * - corner
     - temp (C)
     - delay (ns)
     - change (ns)
     - offset (mV)
   * - tt
     - -40
     - 7.09 / 6.87 / 6.72
     - 0.37
     - +0.04 / -0.04 / -0.11
   * - tt
     - 27
     - 8.02 / 7.85 / 7.73
     - 0.30
     - -0.06 / -0.17 / -0.26
   * - tt
     - 125
     - 9.41 / 9.29 / 9.17
     - 0.24
     - -0.27 / -0.41 / -0.54
   * - slow
     - -40
     - 7.54 / 7.20 / 7.11
     - 0.44
     - +0.08 / +0.02 / -0.04
   * - slow
     - 27
     - 8.34 / 8.11 / 7.92
     - 0.41
     - +0.02 / -0.08 / -0.15
   * - slow
     - 125
     - 9.68 / 9.47 / 9.44
     - 0.24
     - -0.15 / -0.25 / -0.36
   * - fast
     - -40
     - 7.02 / 6.80 / 6.59
     - 0.43
     - +0.12 / -0.00 / -0.12
   * - fast
     - 27
     - 8.00 / 7.79 / 7.59
     - 0.41
     - -0.05 / -0.21 / -0.35
   * - fast
     - 125
     - 9.34 / 9.15 / 9.07
     - 0.27
     - -0.33 / -0.55 / -0.75
   * - sf
     - -40
     - 7.31 / 6.99 / 6.83
     - 0.48
     - +0.18 / +0.08 / -0.00
   * - sf
     - 27
     - 8.24 / 7.99 / 7.93
     - 0.31
     - +0.12 / -0.02 / -0.12
   * - sf
     - 125
     - 9.74 / 9.52 / 9.45
     - 0.29
     - -0.05 / -0.23 / -0.38
   * - fs
     - -40
     - 6.97 / 6.76 / 6.73
     - 0.24
     - -0.08 / -0.14 / -0.19
   * - fs
     - 27
     - 7.78 / 7.72 / 7.71
     - 0.08
     - -0.22 / -0.29 / -0.37
   * - fs
     - 125
     - 9.46 / 9.44 / 9.41
     - 0.05
     - -0.47 / -0.57 / -0.68

In the macro's bench (``make comparator-corners``, real bias block and
latch, delay to the latch toggle), delay at 1.62 / 1.8 / 1.98 V:

======  ======================  ======================  ======================
corner  -40 C                   27 C                    125 C
======  ======================  ======================  ======================
tt      8.71 / 8.18 / 7.85      9.01 / 8.61 / 8.27      9.57 / 9.28 / 9.02
slow    9.86 / 9.16 / 8.68      10.12 / 9.54 / 9.15     10.61 / 10.22 / 9.93
fast    8.21 / 7.67 / 7.22      8.33 / 7.95 / 7.67      8.79 / 8.49 / 8.24
sf      9.40 / 8.57 / 8.10      9.49 / 8.94 / 8.52      9.96 / 9.55 / 9.25
fs      8.34 / 7.92 / 7.63      8.70 / 8.43 / 8.18      9.59 / 9.36 / 9.15
======  ======================  ======================  ======================

The ss process at 27 and 125 C (a crossing of the ranges, not a sign-off
corner) misses 10 ns by up to 0.61 ns there, because the bias block's current
is lowest at ss and the comparator is slowest hot; it is listed in
``signoff/pending``. The nominal offset stays within -0.44 and +0.16 mV.

The delay follows temperature (about 7, 8 and 9.4 ns at -40, 27 and 125 C)
much more than process, and moves at most 0.48 ns with the supply. The
nominal offset stays within -0.75 and +0.18 mV at all 45 points and out is
low before every crossing, so there is no early trip at sf or fs. The
delay at 8 V/us, park falling at the ramp's start, is 4.97, 5.26 and 4.75 ns
at tt, slow and fast and 27 C (schematic v16, a scratch copy of the alone
bench; v18 was not run at 8 V/us).

Layout
------

PMOS devices and all resistors lie in a row above a routing channel, NMOS
devices in a row below; the stages follow the signal from left to right, each
PMOS over its NMOS. Only nets between the two rows use the channel, and each
runs only between its own devices. The input pair is 6 + 6 fingers in the
order a b b a with a dummy at each end in one well on the tail; the sinks are
4 + 4 and the cascodes 2 + 2 fingers, matched the same way. The block is
13512 um2.

Wiring capacitance of the signal nodes in the extraction (sum of Magic's
capacitors on the net) against the schematic's former estimate:

============  ============  ===========  ========
node          to vss (fF)   total (fF)   estimate
============  ============  ===========  ========
drain_a       14.9          63.7         15
drain_b       12.3          59.3         15
fold_a        3.6           8.2          3
fold_b        3.9           9.2          3
second_a      3.3           6.6          3
second_b      3.8           6.8          3
up_gate       0.9           4.6          3
down_mirror   0.9           3.6          3
down_gate     2.3           4.8          3
decide        2.0           5.6          3
sharp         1.1           3.0          2
buffer        1.5           4.3          2
out           0.8           2.5          none
tail          111.9         189.5        25
cascode_gate  3.1           6.8          5
============  ============  ===========  ========

The input drains' excess is coupling inside the devices (to the tail about
22 fF, to the input about 10 fF, to the sink gate about 9 fF), and most of
the tail's is the pair's n-well to substrate, so neither is a wire. The
extraction added 1.6 ns at tt to the schematic's 6.24 ns. DRC (Magic and
KLayout) is clean, LVS matches, and the planted fault
``tests/faults/comparator_pair_contact.patch`` (one inp finger's drain via
left out) is caught by LVS.

Loop delay against the supply
-----------------------------

The period sees the loop t_d, which the model bench extracts. At slow it
moves -1.35 ns from 1.62 to 1.98 V (-0.88 ns at fast), against the plan's
1 ns. Three attempts:

1. The parked comparator v15: 0.71 ns alone at sf and -40 C.
2. v18: at most 0.48 ns alone over the 45 points. In the macro bench at slow
   it moves 9.86 to 8.68 ns, because the bias block's current rises from
   0.755 to 0.808 uA (+7%) between 1.62 and 1.98 V there.
3. Every mirror and sink of the bias block at twice its length (L 8): the
   current still rose 5.2% and the start-up took 0.93 us against the row's
   1 us, so it was not kept.

The whole-circuit supply row (trimmed frequency at 1.62 and 1.98 V against
1.8 V) is met nonetheless (``doc/notes/supply.rst``). A bias current that does
not follow the supply (cascoded mirrors in the beta multiplier) is the next
step.

First drawn comparator
----------------------

The folded cascode of the first drawn core (pair W 96, L 2 into sinks with
78 kOhm fold loads and a class-A second stage) was 16.1 ns on the schematic
and 26.4 / 33.0 / 26.1 ns extracted in the macro's bench, because every net
ran on a full-width channel track (about 100 fF on each input drain, 208 fF on
the tail) and its second stage slewed 0.42 V from about 3 uA. Three attempts
that kept that topology (smaller devices, a larger second stage, more
first-stage gain) reached 12.4 to 23.2 ns; the candidates above replaced it.
Its skewed third inverter, which cured an early trip at fast, fired 34 mV
early at sf, -40 C and 1.98 V.
