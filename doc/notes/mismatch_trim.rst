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

Both failures are the same fault. In one drift point of the seed (seed 4 at
-40 C and 1.98 V in the first run, seed 3 at 125 C and 1.62 V in the second)
one clock_out period is cut in two: the latch is reset by comparator B, and
about 10 ns later, as the reset input falls, it flips back with no set edge
seen at the bench's 2 ns sampling. The trim's period extraction rejects the
waveform, and the trim of that seed stops. A probe of the first case (the
point's own deck with the latch nodes saved) showed V1 pulled down 60 mV by
the ramp reset at that moment, and with 5 pF on V1 the same deck ran
cleanly, so the 5 pF stayed. The second run shows that the kick was not the
whole cause: the fault moved to another seed and point. The latch and the
comparator's output around a reset edge remain to be probed at finer time
steps. The fault stands in ``signoff/pending``.
