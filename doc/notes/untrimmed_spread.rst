Untrimmed spread: the ramp mirror
=================================

Failure
-------

With the parked comparator and the switch supply in the core, the row
untrimmed_sigma read 1.486% at tt against at most 1.2% (oscillator bench,
30 fixed mismatch samples at the nominal codes 51 and 12; ``signoff sim
signoff/festrimclock.toml oscillator --corner tt`` on commit 7d90132, the OTA,
composite resistor, ramp capacitors and comparators extracted, the other
blocks from their schematics). The first drawn core had read 0.94% on the
same row.

Method
------

``benches/mismatch_split.py`` reruns each of the 30 samples with the kit's
mismatch left on in one block and set to zero in all the others (a
``.param mismatch_factor=0`` inside a block's subcircuit reaches every kit
device below it), and prints each block's relative sigma of the frequency.
Each device keeps its own draw, so the blocks' figures belong to the same
30 dies as the whole circuit's. On commit 7d90132:

==========================  ===============
mismatch only in            sigma/mean
==========================  ===============
ramp (mirror)               1.060%
comparator                  0.338%
ota                         0.330%
bias                        0.104%
composite_resistor          0.089%
switch_supply               0.057%
tap_string                  0.011%
ramp_capacitor              0.010%
latch, driver, power switch 0.002%
root sum of squares         1.17%
whole circuit               1.486%
==========================  ===============

The root sum of squares lies below the whole circuit's figure: 30 samples
leave the blocks' draws with chance correlations, so the split ranks the
blocks and does not add up exactly.

Cause
-----

The ramp cell's cascoded mirror (reference and two copies, pfet_01v8_lvt,
W 12, L 6, 72 um2 each) sets the ramp currents. A copy's error against the
reference enters each half period, and the reference's own error enters
both, so the period's relative error is the reference's error minus the
mean of the copies'. The lvt device's threshold mismatch is about twice
that of pfet_01v8, and the mirror runs near moderate inversion at 1.75 uA.

Its own bench (``benches/ramp_mirror.sp``: the ramp cell in an ideal V-I
loop, r_top held at 0.49 V across 280 kOhm, both ramps at 0.25 V) prints
each copy's ratio to the reference and the period factor, the mean of the
ratios' inverses. With ``signoff sim signoff/festrimclock.toml ramp_mirror
--corner tt --samples 60`` (schematic), the mirror devices at four sizes of
the same W/L:

==========  ========  =================  =================  ===============
W, L (um)   area      copy A ratio sigma copy B ratio sigma period factor
==========  ========  =================  =================  ===============
12, 6       72 um2    1.60%              1.41%              1.34%
17, 8.5     145 um2   1.13%              1.00%              0.95%
20, 10      200 um2   0.97%              0.85%              0.81%
24, 12      288 um2   0.81%              0.70%              0.67%
==========  ========  =================  =================  ===============

Why the area and not the overdrive
----------------------------------

A smaller W/L or source degeneration would cut the mirror's gm/I, but each
costs Vsg, and the reference branch has none to give: at ss, -40 C and
1.62 V the mirror gate sits at 0.76 V, the cascode gate (the follower's
drain) at 0.55 V, and r_top at 0.49 V, so the follower already runs with
0.06 V across it (the same bench's operating point with mismatch off).
Only the area is left, at the same W/L, so the current density and the
headroom do not change.

A larger reference alone (W 24, L 12 against copies of W 12, L 6) would
weigh more, since the reference counts twice as much as each copy, but it
moved the period at slow by -2.5% without mismatch (the oscillator bench's
slow deck rerun for 8 us from enable with the ramp cell changed, a run kept
outside the project): the
two lengths do not copy the current at ratio 1, and the difference follows
temperature and supply. All three devices keep one size.

Fix
---

All three mirror devices at W 24, L 12 (``cells/ramp.sch``). The OTA's own
configuration stands the mirror diode in at the same size
(``benches/ota_alone.sp``).

After the change, on the same 30 samples:

- untrimmed_sigma 0.918% at tt (``signoff sim signoff/festrimclock.toml
  oscillator --corner tt``);
- the ramp cell alone 0.652% (``benches/mismatch_split.py --groups ramp``);
  the other blocks' devices keep their draws, so their lines above stand.

Cost
----

The mirror gate carries four times the gate capacitance, and it is parked at
vdd while the core is off, so at wake-up it takes longer to come down on the
reference current. In the same slow rerun from enable the mirror gate came
within about 15 mV of its final level 0.6 us after enable with the old
devices and 1.5 us after it with the new ones, and the first clock_raw edge
came 0.33 us later (2.01 against 1.68 us). The wakeup bench at slow
(``signoff sim signoff/festrimclock.toml wakeup --corner slow``, schematic)
reads 4.78 us from enable to clock_ready against at most 5 us, with
first_period -0.003%: the count of two whole cycles after the release
still starts from a settled current.

The slower mirror gate also changed what the model's ramp runs read: a run
of one cycle from the operating point caught the mirror before its steady
swing and put the model 0.69% above the transistors at fast. The ramp runs
now read the second cycle (``doc/notes/model.rst``). It also moved
v1_settling, which stays pending, to 0.46% at slow and 0.20% at tt
(threshold bench in ``signoff run signoff/festrimclock.toml`` on the working
tree with the new mirror and the one-cycle model). The likely cause is the
slower start of the ramps inside the period after 1.5 us that the row
averages; that was not split further.
