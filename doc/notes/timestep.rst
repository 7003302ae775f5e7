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

The trim measures the period from 2.5 us on, and needs four rising edges
there. With 7 us transients the slow corner failed at its first step:
code 96 runs at 0.74 MHz there, and only three rising edges fell between
2.5 and 7 us. The trim's transients are now 8 us long, the length that the
run-time budget was set for, and the slow corner trims (``signoff run``,
schematic).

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
four periods of 1000.1 to 1000.9 ns. The latch evidently sits close to a
race when its reset input falls, which a step of 1 ns still resolves either
way. The event is listed in ``signoff/pending`` under the rows it voids,
until the latch is made robust against it or the benches step finer.
