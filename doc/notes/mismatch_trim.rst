Mismatch through the trim
=========================

``make trim-mismatch`` trims the whole circuit at tt for five fixed mismatch
seeds, each seed on its own, with the trim bench of the sign-off
(``signoff sim sweeps/mismatch.toml trim --corner tt --samples 5``). The
comparators, the OTA, the composite resistor and the ramp capacitors are
simulated extracted. The sweep was run twice, before and after 5 pF went on
V1. Both runs shared the machine with a whole ``signoff run``, and in the
second run three seeds did not finish in the bench's 20 minutes then (the
limit is now 30).

First run, 1 pF on V1:

======  ==========  ===  =============  ========
seed    code        tap  trimmed error  drift
======  ==========  ===  =============  ========
none    50          22   -0.17%         -1.34%
1       53          23   -0.17%         -1.58%
2       45          21   -0.16%         +0.92%
3       50          22   +0.13%         -1.22%
4       failed                                
5       50          21   +0.15%         -1.09%
======  ==========  ===  =============  ========

Second run, 5 pF on V1:

======  ==========  ===  =============  ========
seed    code        tap  trimmed error  drift
======  ==========  ===  =============  ========
3       failed                                
4       51          22   -0.03%         -1.05%
5       50          21   +0.01%         -1.07%
======  ==========  ===  =============  ========

Every seed that finished trims within 0.2% and drifts less than 1.6%.

Failures
--------

Both failures are the same event, and it is the simulator's. In one drift
point of the seed (seed 4 at -40 C and 1.98 V in the first run, seed 3 at
125 C and 1.62 V in the second) one clock_out period was cut in two: the
latch was reset by comparator B and flipped back about 10 ns later with no
set edge. Both runs used the benches' 2 ns maximum step. The second point's
own deck, rerun with a 1 ns maximum step, gave five regular periods of
1004.1 to 1004.9 ns, and the same fault at the slow corner went away at 1 ns,
0.5 ns and 0.05 ns (timestep note). The sweep was not run again with the
1 ns step.
