Tap string
==========

The tap string divides vref (1.2 V) into 144 equal res_high_po units
(``cells/tap_string.py``, which writes ``cells/tap_string.sch``). V1 is unit
60 (0.5 V), and a 32-way NMOS selector picks the gate tap of the composite
resistor from units 54 to 85 (0.450 to 0.708 V). Every tap is a ratio of
vref. A pfet_01v8_lvt at the top and an nfet_01v8 at the bottom cut the
string in power-down.

Top switch
----------

With a regular pfet_01v8 at the top, the slow corner gave V1 = 0.385 V in
place of about 0.5 V, because the switch's threshold at ss took a large share
of the divided voltage. The top switch is a pfet_01v8_lvt of W 40, L 0.5.

Threshold at the crossing
-------------------------

V1 is the OTA's reference and the threshold of both comparators. While a
ramp rises, its comparator's V1-side input pushes a steady current into V1
(about 370 nA with the folded-cascode comparator), and the reset pulls that
charge out again. The OTA holds the resistor at the mean of V1, while the
period is set by V1 at the moment of the crossing, so their difference must
not move with temperature or supply.

The string is 72 kOhm (units of w 2, l 2.09), about 15 uA from vref, so V1 is
driven from about 19 kOhm (19.1 kOhm at tt and 27 C, an operating point of
the string alone). V1 carries 5 pF of MIM, a time constant of about 95 ns. The threshold bench (``festrimclock/threshold.py``) runs
the core at codes 64 and 20 at -40, 27 and 125 C and 1.62, 1.8 and 1.98 V,
and reads V1 at each rising crossing of a ramp against the mean of V1 over
the same cycles. ``signoff sim signoff/festrimclock.toml threshold
--corner tt,slow,fast`` on the schematic of every block gave:

======  =====================  ===============  ====================
corner  threshold above mean   change           V1 at 1.5 us, worst
======  =====================  ===============  ====================
tt      4.93 to 6.15 mV        1.21 mV          0.76%
slow    4.15 to 5.08 mV        0.93 mV          0.69%
fast    5.78 to 7.25 mV        1.47 mV          0.04%
======  =====================  ===============  ====================

The change is nearly linear in temperature, and the supply moves it by less
than 0.04 mV. It misses the 1 mV row at tt and fast. Three ways were tried:

1. 10 pF on V1 of the first cut: about 8 mV of swing was left, and V1 took
   5 to 6 us to settle.
2. A 50 kOhm and 1.5 pF RC for each threshold on the first cut: the small
   threshold node swung 50 mV and the threshold at the crossing still moved
   3.75 mV from 27 to 125 C.
3. The 72 kOhm string: the figures above.

A stiffer string costs 15 uA more for each halving of the impedance, which
the current budget can't take beside two comparators of 24 uA. The linear
part of the change is taken out by the tap trim with the rest of the loop, so
the drift rows are met. The row stays in ``signoff/pending``.

Kick at the reset
-----------------

With 1 pF on V1, each ramp reset pulled V1 down by about 60 mV. In the
mismatch sweep through the trim (``make trim-mismatch``), seed 4 at -40 C
and 1.98 V gave one extra clock edge: 11 ns after comparator B reset ramp B,
the latch flipped back with no set edge visible at the 2 ns sampling, so the
kick on the shared V1 had tripped comparator A for a moment. Rerunning that
point's deck with 5 pF (w 50, l 50) on V1 gave four regular periods (991.5
to 992.9 ns) and a kick of 23 mV, and 9.8 pF gave 13 mV. The 5 pF version is
kept for the smaller kick, although the fault itself turned out to be the
simulator's 2 ns step resolving the latch wrongly (see the timestep note). The threshold figures above were
taken with 1 pF; with 5 pF the whole ``signoff run`` gave 0.90, 0.72 and
1.04 mV of change at tt, slow and fast.

Start-up of V1
--------------

The worst V1 settling figures come from the slow corner. We reran the
threshold bench's slow deck at 27 C and 1.8 V (extracted blocks, from the
clean-clone run of the previous landing) with 0 V sources between V1 and
each of its three loads:

==========  =========  ===================================  =========
time (us)   V1 (V)     into V1 from each comparator (uA)    OTA (uA)
==========  =========  ===================================  =========
0.2         0.433      +1.8                                 +0.5
0.5         0.553      +2.1                                 +0.2
0.8         0.494      -2.0 and -1.7                        +0.2
1.0         0.410      -2.0 and -1.7                        0.0
1.5         0.487      +0.3 and 0.0                         0.0
2.5         0.499      0.0 and +0.2 (ramp B rising)         0.0
==========  =========  ===================================  =========

The comparators' start-up dominates. Each tail is parked at ground while
the core is off and rises to about 1.1 V as the bias comes up, and the 96 um
by 2 um input devices couple that rise into V1 through their gate
capacitance (about 1 pF each). The string's 19 kOhm turns 2 uA into 40 mV,
and the later fall of the same charge pulls V1 40 to 90 mV low until about
1.3 us. The OTA's input draws almost nothing. The first clock_raw edge
comes at 1.95 us, so the one-period mean from 1.5 us still holds part of
the dip. Parking the tails nearer their working level would cut the charge,
but with the input gates at ground while off, a tail held high conducts
through the pair into the parked drains, which the power-down budget can't
take. A stiffer string costs 15 uA for each halving (above).

We tried three changes on copies of the threshold bench's slow decks from
the clean-clone run of commit 70bacc4, with the cells edited in the copy
and nothing else moved (settling error of V1 at 1.5 us, worst of the points
run):

=====================================  ===========  ===========  ===========
change                                 -40 C 1.8 V  -40 C 1.62 V 125 C 1.62 V
=====================================  ===========  ===========  ===========
none (5 pF on V1)                      -0.553%      -0.441%      +0.514%
no tail park (tail floats while off)   -0.592%      -0.688%      +0.516%
10 pF on V1                            -1.122%      -1.076%      +0.054%
2.5 pF on V1                           -0.326%      +0.060%      +0.642%
=====================================  ===========  ===========  ===========

A floating tail starts from wherever leakage left it and injects as much.
More capacitance on V1 shrinks the excursion but stretches the recovery
through the string's 19 kOhm past 1.5 us, and less capacitance does the
opposite and leaves the hot point worse. None of the three comes under
0.2%, so the row stays in ``signoff/pending`` with its best figure, 0.55%
at slow with 5 pF.
