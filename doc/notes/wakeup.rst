Wake-up: latch clear, the dead state and the gate-level qualifier
=================================================================

Start-up sequence
-----------------

Enable raises core_on, which turns on the core and the qualifier's header.
The supply detector sees the switched supply and raises power_good about
0.87 us later at slow and -40 C (``cells/power_switch.sch``: about 790 kOhm
into about 3 pF of gate).
Until then the power switch holds latch_clear high. latch_clear clears the
SR latch (q low, qb high) and, through the ramp's park devices, holds both
ramps at ground. The qualifier is held in clear by the same power_good.
When power_good rises, ramp A starts from ground and ramp B stays reset, so
every wake-up starts in the same state and the first clock_raw edge comes
about half a period later, well clear of the qualifier's own release.

The delay was 360 kOhm and about 0.42 us at slow until the comparators were
parked by the latch. A parked comparator's bias lines settle from power-down
in about 0.7 us at slow, and with the old delay both comparators fired while
they settled: in the wake-up bench at slow clock_raw rose as power_good
released the latch and fell 161 ns later, when comparator B, just woken,
fired on its unsettled sink line, 15 short clock_raw phases while counting
over the bench's runs. With 790 kOhm there are none, and enable to
clock_ready is 4.03 us at slow against 3.46 us before (wakeup bench,
schematic).

The ramp mirror at W 24, L 12 (``doc/notes/untrimmed_spread.rst``) carries
four times the gate area and comes down from its parked level more slowly,
so the first clock_raw edge comes later. Enable to clock_ready is now 3.74,
4.78 and 3.15 us at tt, slow and fast against at most 5 us, with the first
period within 0.01% (``.ci/run`` on a clean clone of commit d55a8b8). The
slow corner keeps 0.22 us of the limit.

The bias is within 10% of its final current 0.3 us after core_on at every
corner, and within 5% after 0.33, 0.56 and 0.71 us at slow, tt and fast
(bias bench, schematic). Its slow tail does not disturb the count, because
the qualifier counts two whole cycles after the release.

SR latch
--------

The latch is a NOR pair in which reset and clear win over set:

========  ==========================================  ==========================
input     effect                                       reason
========  ==========================================  ==========================
set       q high, qb low, only while reset and         comparator A, ends ramp A
          clear are low
reset     q low, qb high                               comparator B, ends ramp B
clear     q low, qb high                               start-up, ramp A first
========  ==========================================  ==========================

With both comparators high the latch resets ramp B, comparator B falls,
and set then resets ramp A, so the state with both ramps at the rail and
both latch outputs low is no longer stable. The deadlock bench starts the
core there (``.ic`` on both ramps at vdd and both latch outputs at ground,
enable high, the qualifier stand-in high) and counts clock_raw rises from 1
to 6 us. The plain NOR latch of the first cut gives 0 there and the new
latch 6 at tt (``signoff sim signoff/festrimclock.toml deadlock --corner
tt``, schematic).

Repeated wake-ups
-----------------

Before the clear, both comparators pulsed at core start-up and left the
latch in its forbidden state, and two wake-ups of one transient gave
clock_ready after 2.75 or 3.34 us at tt. The wakeup bench's repeat run
now holds two wake-ups 2 us apart in one transient and prints the
difference of their ready delays as repeat_spread_ns (row wakeup_repeat,
at most 50 ns).

Counted start-up edges
----------------------

In the first wake-up runs the qualifier came out of clear at once and
counted start-up glitches of clock_raw as clock cycles. The qualifier now
leaves clear with power_good, and the latch cannot toggle before then.
The wakeup bench counts short clock_raw phases that the qualifier sees
while out of clear.

Gate-level wake-up
------------------

The wakeup_gates bench (``festrimclock/wakeup_gates.py``) synthesises the
qualifier into its run folder, simulates one wake-up of the whole macro
with the kit's cell SPICE behind the header from a collapsed qualifier
supply, and prints early_ready (clock_ready before power_good, or inside a
clock_raw period more than 1% off the settled one) and runt_pulses (as in
the wakeup bench). The locked wake-up rows keep the RTL in d_cosim.

Results
-------

Schematic runs of ``signoff sim signoff/festrimclock.toml BENCH --corner
CORNER`` at frequency code 61 (wakeup, wakeup_gates) and 51 (deadlock):

======  =========  =====  ============  ===========  ========  =================  ============
corner  ready      runts  first period  repeat       deadlock  gates: ready,      gates: early,
        (us)              (%)           spread (ns)  periods   first period       runts
======  =========  =====  ============  ===========  ========  =================  ============
tt      3.595      0      -0.20         4.13         6         4.03 us, -0.06%    0, 0
slow    4.538      0      +0.005        207.88       4         4.53 us, -0.12%    0, 0
fast    2.952      0      -0.36         25.52        6         3.00 us, +0.12%    0, 0
======  =========  =====  ============  ===========  ========  =================  ============

The tt wakeup run used a 6 us repeat wake-up and an 11 us first run. At
slow the settled period at code 61 is 1.32 us, which left three rises in
the settled window and cut the second wake-up of the repeat run short, so
the first run is now 13 us and each repeat wake-up 8.5 us. Slow and fast
ran with those lengths. The gate-level runs at tt and fast held enable high for 10.5 us, the slow one for 13 us.

Open: repeat spread at slow
---------------------------

At slow the second wake-up of one transient reached clock_ready 208 ns
sooner than the first, against 50 ns. Both start from the same latch state,
and power_good comes 0.42 us after enable in both. The difference is in the
first half period, which lasted 1.48 us after the release in the first
wake-up and 1.27 us in the second, against 0.66 us settled.

We found the memory with a probe of the core alone (the trim bench's
circuit with two enable pulses, 2 us apart, at ss, -40 C and 1.62 V, every
node saved, an own deck under build/). Between the two starts the
comparators' tails moved from 0.97 to 0.41 V, their input drains and second
tails sat at -0.2 to -0.3 V, and the OTA's tail moved from 0.26 to 0.53 V:
these nodes float while the core is off and keep whatever charge the last
stop left. With those nodes held at ground by diagnostic switches the two
first clock_raw edges came 1167.6 and 1167.8 ns after enable.

Attempts:

1. Latch clear until power_good, about 0.33 us and then 0.5 us after the
   switched supply: 208 ns at slow.
2. Both ramps held at ground during the clear as well: no change.
3. The floating nodes parked at ground while off (the OTA's tail, and the
   comparators' tail, input drains, second tail and replica), kept in the
   cells: 74.4 ns at slow, 3.1 ns at tt and 2.9 ns at fast (``signoff run``,
   core blocks extracted, 2 ns maximum step).

With the 1 ns maximum step of the timestep note, ``.ci/run`` gave 6.2 ns at
tt, 1.3 ns at slow and 1.1 ns at fast, so the row is met.

Gate-level count at slow
------------------------

An earlier gate-level run at slow, made while the comparator in the same
tree was changing, gave clock_ready one clock_raw edge later than the RTL
(5.82 us against 4.54 us). A supply-deck probe with two wake-ups from that
time showed clock_ready rising at 4.24 us and falling at 4.83 us with
enable and power_good high, on a clock_raw falling edge while vdd_logic
dipped to 1.555 V. The bench now prints ready_drops for this case. The
latest run at slow (4.53 us, no drop) does not show it, and its cause was
not found, so the header (pfet_01v8_hvt, 4 um) and the cells' margins at
ss, -40 C and 1.62 V remain to be checked.

Late ready at fast in the supply bench
--------------------------------------

In one whole ``signoff run`` the supply bench at fast found clock_ready at
5.67 us and voided its run: the gate-level qualifier's first count
flip-flop (sky130_fd_sc_hd__dfrtp_1) had its D input and RESET_B high, and
still its slave node stayed low through the first three rising edges of
clock_raw. The same deck with a 1 ns maximum step, in place of 2 ns, gave
clock_ready at 3.10 us and 108.5 nA off, so the benches now use that step
(timestep note). With that step the ready drop at slow went away, and the
wakeup_gates bench at slow instead saw 15 short clock_raw phases while the
qualifier counted (early_ready 1, runt_pulses 23, settled period 1.84 us):
the latch event of the timestep note, which the RTL wakeup bench at slow did
not meet in the same run. With ``.option trtol=1`` on every whole-circuit
deck (timestep note) the same bench at slow gave early_ready 0, runt_pulses
0 and ready_drops 0 (``signoff sim signoff/festrimclock.toml wakeup_gates
--corner slow``, extracted blocks).

Bench structure
---------------

The wakeup bench runs one long first wake-up and then branches from it.
Every branch repeats the first run's deck up to its own enable fall, which
is placed from the first run's clock_raw edges: a fall in a high phase, a
fall in a low phase, two 100 ns lows with clock_ready high (one in each
phase) followed by a final fall, a fall mid-count with a re-enable 700 ns
later, and six falls from 3 ns before to 2 ns after one clock_raw rise,
simulated with 0.1 ns steps around that edge. The branches stay separate
transients because even an extra breakpoint at 2 ns steps moves a later
edge by a few ns.
