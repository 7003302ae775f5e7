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
