Range crossings
===============

The specification's corners put slow process with cold and low supply, and
fast process with hot and high supply. Before the corners count as closed
we run each block's shortest bench at the crossings that the ranges allow as
well, and once without ng_nomodcheck, so that BSIM4's parameter checks are
on. ``make crossings`` runs ``sweeps/crossings.py``, which calls ``signoff
sim`` on ``sweeps/crossings.toml`` (the macro's configuration with six more
corners) and then reruns every deck in its own folder with a .spiceinit that
lacks ng_nomodcheck. The drawn blocks (OTA, composite resistor, ramp
capacitors, comparator) are simulated extracted, the others from their
schematics. These runs were made before the 5 pF capacitor on V1 went in.

========================  =======  ====  =====  ==========================
corner                    process  vdd   temp   res and cap
========================  =======  ====  =====  ==========================
slow_hot                  ss       1.62  125    high
fast_hot_low              ff       1.62  125    low
fast_cold                 ff       1.98  -40    low
slow_passives_low         ss       1.62  -40    low
fast_passives_high        ff       1.98  125    high
typical_low               tt       1.62  27     typical
========================  =======  ====  =====  ==========================

Figures (oscillator at the nominal codes 51 and 12, supply as off current
and active current):

==================  ========  =======  ===============  ===============  =================  ========
corner              bias      OTA      comparator       oscillator       supply             deadlock
                    start-up  margin   delay (offset)   frequency (duty) off / active       periods
==================  ========  =======  ===============  ===============  =================  ========
slow_hot            0.36 us   84.4     34.5 ns (-0.19)  no figure        6.5 nA / 86.7 uA   4
fast_hot_low        0.26 us   74.5     28.2 ns (-0.29)  1.176 (49.98%)   101 nA / 116 uA    6
fast_cold           3.82 us   80.6     19.2 ns (-1.06)  1.269 (50.00%)   0.4 nA / 92.8 uA   6
slow_passives_low   0.43 us   80.5     27.3 ns (-0.09)  1.252 (50.09%)   0.6 nA / 88.1 uA   6
fast_passives_high  1.04 us   84.9     31.9 ns (-0.82)  no figure        109 nA / 87.1 uA   4
typical_low         1.18 us   82.8     29.0 ns (-0.33)  0.935 (50.04%)   0.5 nA / 82.0 uA   5
tt                  0.56 us   83.1     26.4 ns (-0.56)  0.942 (49.96%)   0.5 nA / 84.8 uA   5
slow                0.33 us   90.3     33.0 ns (-0.39)  0.758 (49.98%)   0.4 nA / 61.7 uA   4
fast                0.71 us   74.7     26.1 ns (-0.60)  1.186 (49.98%)   109 nA / 124 uA    6
==================  ========  =======  ===============  ===============  =================  ========

Every deck passed the parameter checks, so no bench relies on
ng_nomodcheck any more. The weak pull-ups of the bias start-up and the
supply detector are pfet_01v8 of W 0.5, L 20; the W 0.42, L 20 bin that
they used before fails at ss (Pclm < 0).

What the crossings show:

- The bias start-up misses its 1 us at fast_cold (3.82 us), typical_low
  (1.18 us) and fast_passives_high (1.04 us). At fast_cold the gate
  voltages of the beta multiplier are settled by 0.3 us, but the current
  into the bench's diode loads keeps creeping, and a rerun of the same deck
  with a 2 ns maximum step gives 2.49 us and a creep in the other
  direction, so part of this figure is the integration of a very slow mode
  rather than the circuit. The same decks with a 0.1 ns maximum step gave
  0.21, 0.26 and 0.34 us, and 0.05 and 0.02 ns agree with 0.1 ns within
  0.04 us at the corners, so the creep was the 1 ns step's integration of
  the diode loads and not the circuit. The bias bench now steps at 0.1 ns
  (3 to 4 s a corner), and all three cases meet the 1 us.
- The oscillator bench gives no figure at slow_hot and fast_passives_high:
  at the nominal codes the period there is about 1.5 us, and its 10 us
  transient holds only three periods after the third rising edge. The
  oscillator runs (third rising edge at 5.0 us at slow_hot); the bench's
  window, not the circuit, gives out.
- The comparator delay is 19 to 34 ns everywhere, as at the corners (the
  row is pending).
- The active current reaches 116 and 124 uA at fast and 125 C, where the
  bias current is 1.6 uA; the specification holds it at tt only (84.8 uA).

Comparator at five process corners
----------------------------------

The parked comparator was run at tt, slow, fast, sf and fs, each at -40, 27
and 125 C and at 1.62, 1.8 and 1.98 V, extracted, alone and in the macro's
bench (``make comparator-corners``; the tables are in the comparator note).
Neither bench trips early anywhere: the nominal offset of the slow ramp lies
within -0.75 and +0.18 mV alone and within -0.44 and +0.16 mV in the macro's
bench, and out is low before every crossing, where the first drawn
comparator fired 34 mV early at sf, -40 C and 1.98 V. Alone the delay is 6.59
to 9.74 ns. In the macro's bench the ss process at 27 and 125 C misses 10 ns
by up to 0.61 ns on the bias block's low current there (10.12 ns at 27 C and
1.62 V, 10.61 and 10.22 ns at 125 C and 1.62 and 1.8 V); this case is listed
in ``signoff/pending``. The other corner blocks of this note were not run
again with the parked comparator.
