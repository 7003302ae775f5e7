Time step and the measured frequency
====================================

The whole-circuit benches (oscillator, trim, wakeup) run ``tran 2n`` with no
maximum step, so ngspice picks steps of up to a few ns on the ramps. We ran
the oscillator bench's deck at tt (schematic, nominal codes) three times,
changing only the maximum step:

============  ==========  ===========================
max step      freq (MHz)  run time (s), machine busy
============  ==========  ===========================
none (2 ns)   1.05180     9.2
1 ns          1.05104     15.3
0.5 ns        1.05062     24.7
============  ==========  ===========================

The 2 ns runs read the frequency 0.11% high against the 0.5 ns run, and the
difference is still falling, so the true error may be a little larger. That
is below the 0.5% trim limit, but it is part of every trimmed frequency
figure in the README, since the trim bench uses the same step. A finer step
would cost most of the 30 s that an 8 us whole-circuit transient may take;
the step stays at 2 ns in this first cut, and the trimmed error carries this
bias.

Transient length of the trim
----------------------------

The trim first measured the period from 2.5 us on, and needed four rising
edges there. With 7 us transients the slow corner failed at its first step:
code 96 runs at 0.74 MHz there, and only three rising edges fell between
2.5 and 7 us. The transients became 8 us long, and the three trims then
took 18 to 21 minutes each, about a third of the processor time of the
macro's whole ``signoff run``.

Nearly every point of a trim runs between 0.88 and 1.15 MHz, so most of
those 8 us only repeat settled periods. We read the 117 waveforms of the
three trims of one whole run (``signoff run signoff/festrimclock.toml`` on
commit 0e3a6f4, schematic with the drawn blocks extracted) again, cut at
earlier times, and compared each period with the one read over three cycles
from 2.5 us in the whole 8 us:

=========  =======  ======  ==================  ======================
read from  cycles   cut at  worst difference    points with too few
                                                edges
=========  =======  ======  ==================  ======================
1.5 us     2        6 us    0.020%              0
2.0 us     2        5.5 us  0.0028%             1
2.0 us     2        8 us    0.0016%             0
2.0 us     3        6 us    0.0028%             14
=========  =======  ======  ==================  ======================

From 1.5 us the loop has not quite settled (V1 still moves, see the V1
settling row); from 2 us it has. Each point now runs for 5.5 us and reads two
whole cycles from 2 us, which holds three rising edges down to 0.86 MHz. A
point with fewer edges there (code 64 at slow, 0.73 MHz, one point of the
117) runs again for 8 us, and the trim prints how many did as
``long_runs``. Two cycles more than 5% from their mean still fail the
point, as a period cut in two by the latch events below would. The model bench's whole-circuit check uses the same runs,
made as long as the model's frequency for the code needs.

Latch events and the 2 ns step
------------------------------

With the OTA, comparators and resistor drawn, three whole-circuit runs gave
faults that a finer step removes:

- the trim at slow (code 0, tap 19, 27 C, 1.8 V) cut one period in two: the
  latch flipped back about 10 ns after a reset edge;
- two seeds of the mismatch sweep did the same at -40 C and 1.98 V and at
  125 C and 1.62 V;
- the supply bench at fast found clock_ready at 5.67 us, because the
  gate-level qualifier's first count flip-flop did not take the first three
  clock_raw edges.

Each point's own deck, rerun with a 1 ns maximum step, ran cleanly: four
regular periods of 1020.5 ns at slow (1021.0 ns at 0.5 ns, and no fault at
0.05 ns), 1004.3 to 1004.9 ns for the mismatch seed, and clock_ready at
3.10 us with 108.5 nA off in the supply bench. The latch's regeneration and
the flip-flop's internal race are resolved wrongly when the step spans them.
Every whole-circuit bench (trim, threshold, oscillator, supply, deadlock,
wakeup and wakeup_gates) now runs with a 1 ns maximum step, which makes an
8 us transient about 1.6 times longer.

The 1 ns step is not enough everywhere. In the next whole run the trim at
fast lost one drift point (code 119, tap 21, -40 C, 1.8 V) to the same
event, 8 ns after a reset edge, and its deck with a 0.5 ns maximum step gave
four periods of 1000.1 to 1000.9 ns.

Cause and fix
-------------

We reran that point's deck (the trim bench's deck at fast, extracted OTA,
resistor, capacitors and comparators) with the latch nodes saved. At
6912.0 ns reset rose and clock_raw fell as it should. Reset fell again at
6919.5 ns, hold_b rose, and then, within one accepted step of 0.73 ns
(6920.51 to 6921.24 ns), clock_raw rose from 0 to 1.01 V and clock_raw_b fell
from 1.81 to 0.34 V while set stayed at 0.001 V. No input of the latch drove
that flip. With set low and reset released, both states of the latch are
stable, and a step much longer than the latch's own time constant (tens of
ps) lets the Newton iteration settle in the other one. The circuit has no
such race. The truncation-error control let the step through because the
default trtol of 7 scales the error estimate down sevenfold.

Run by hand from the point's deck, and from sample 17 of the fast oscillator
mismatch run (``signoff sim signoff/festrimclock.toml oscillator --corner
fast``, 30 samples, which read 1.607 MHz and 66% duty there):

=====================  ===================  ==================  ========
deck option            trim point, halves   sample 17 (MHz)     time (s)
=====================  ===================  ==================  ========
none (1 ns max step)   one of 8.3 ns        1.60655 (66% duty)  30, 33
trtol=1                500.3 ns, all        1.20416             34, 36
reltol=1e-4            500.3 ns, all        1.20422             33, 38
method=gear            500.1 to 500.2 ns    1.20612             32, 29
0.5 ns max step        499.7 to 500.8 ns    not run             51
=====================  ===================  ==================  ========

Gear integration damps the edges and moves the frequency by 0.16%, so we
did not take it. Every whole-circuit deck (trim, threshold, oscillator,
supply, deadlock, wakeup and wakeup_gates) now carries ``.option trtol=1``
beside its 1 ns maximum step, which costs about 10% of run time. With it the
gate-level wake-up at slow (``signoff sim signoff/festrimclock.toml
wakeup_gates --corner slow``) gave no early ready, no runt pulse and no
ready drop, where the 1 ns step alone gave 1 and 23.

The kit's flip-flop cells in the gate-level qualifier can still race at the
1 ns step with trtol=1. The supply bench at fast, with the flow's netlist,
raised clock_ready at 1.84 us (3.10 us is usual there): the clock_ready
flip-flop flipped while clock_raw sat high and no input moved. The same deck
with a 0.5 ns maximum step, run to 2.2 us, did not do it. Its off current
(108.6 nA) is taken after enable low and is not affected, and the bench
judges no timing, so the step stayed at 1 ns there.

With the parked comparator the edges of clock_raw are sharper, and at fast
the 1 ns step broke both gate-level runs: the supply bench never raised
clock_ready by 5 us, and the gate-level wake-up lost clock_ready twice while
enable was high, each time at a clock_raw edge. The wake-up deck rerun with a
0.2 ns maximum step raised clock_ready at 3.21 us and kept it. Both
gate-level decks (``benches/supply.sp`` and the wakeup_gates bench) now step
at 0.5 ns; with it all three corners pass, and the two benches took 5.5
minutes on 4 cores for tt, slow and fast. The wake-up bench with the d_cosim
qualifier stays at 1 ns.

Solver
------

The whole-circuit decks also select KLU (``.option trtol=1 klu``). On the
fast trim point above it ran in 27.7 s against 38.8 s with the default Sparse
solver, with the same half periods (500.3 to 500.4 ns). The jitter bench's
.noise runs keep Sparse, because KLU breaks .noise in ngspice 45.
