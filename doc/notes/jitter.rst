Cycle jitter
============

A period is two half periods, and each ends where a ramp crosses V1 and its
comparator decides. Noise moves that instant by the noise voltage at the
comparator input divided by the ramp slope, or by the charge error on the
ramp divided by the ramp current. ngspice has no periodic noise analysis, so
the jitter bench (``festrimclock/jitter.py``) gives an estimate from
``.noise`` at one operating point, the crossing, and every figure below is
such an estimate.

Method
------

The bench first runs the core as the trim bench does, at frequency codes 16
and 64 and tap code 20, at the corner's own temperature and supply, and fits
the frequency code nearest 1.000 MHz. A third transient at that code gives
the period T, the ramp slope s (a straight line over the 40 ns before each
crossing) and the comparator delay t_d (crossing to the comparator output at
mid-supply).

The crossing circuit holds the core's analog blocks, instanced as in
``spice/festrimclock_core.spice``, with ramp B in reset and ramp A held at
V1. The hold is a voltage source that follows V1 at DC only (through a
noiseless 1 GOhm and 1 F), so that V1's noise stays on the threshold side.
The supply, vref and the code pins are noiseless. The run uses the Sparse
solver, since ngspice 45 refuses ``.noise`` under KLU. Three sweeps from
100 Hz to 10 GHz, 10 points per decade, give each device's contribution:

=========================================  =========================================
noise output                               use
=========================================  =========================================
comparator A's decision node (``decide``)  input-referred noise of every source
first stage (``fold_a`` to ``fold_b``)     the first stage's response G1(f)
ramp A's current, through the hold         short-circuit noise current into the ramp
=========================================  =========================================

The later stages of the comparator integrate the first stage's output until
the decision, the same assumption as the delay formula of the design, so the
decision sees the mean of its input over t_d, and input noise is weighted by
\|G1(f)/G1(0)\|^2 sinc^2(pi f t_d). The row's figure leaves out that mean
and weights by \|G1(f)/G1(0)\|^2 alone, which reads two to three times
higher in the comparator part. With the ramp time
T_r = T/2 - t_d, the parts of the period variance are:

- threshold: every source outside comparator A, sampled at both crossings
  of a period, weight 4 cos^2(pi f T/2), divided by s^2;
- comparator: comparator A and its own bias sink, twice (comparator B is its
  twin), divided by s^2;
- ramp current: the charge over T_r, weight T_r^2 sinc^2(pi f T_r), divided
  by the ramp current squared; sources common to both ramps also get
  4 cos^2(pi f T/2), and those of ramp A alone (its mirror copy, switches and
  comparator kick) count twice;
- reset: kT/C on each ramp when its switch opens, with C from an ac run at
  100 kHz at the crossing; this part is computed, not simulated.

The parts are added as if independent, and the bench prints
``cycle_jitter_pct`` = 100 sigma_T / T (without the mean over t_d) and
``cycle_jitter_averaged_pct`` (with it), with each part of the former. The band runs from
1 kHz to 10 GHz. Noise below 1 kHz moves the frequency over records longer
than 1000 periods, which is wander for the drift rows. The log prints what
the band from 100 Hz would read (at most 0.0003% more at the corners below).
Above about 1 GHz the windows leave nothing.

The bench stops with an error if the device contributions do not add up to
the output noise, if the composite resistor's poly gives less than a quarter
of 4kT/R in the ramp current (it gives 0.86 to 0.97, so the poly resistors do
make noise), or if the transient slope and I/C of the held point differ by
more than 20%.

Results
-------

``signoff sim signoff/festrimclock.toml jitter --corner CORNER`` with the OTA,
composite resistor, ramp capacitors and comparators extracted (capacitance
only) and the other blocks as schematics. These tables give the parts with
the comparator's input averaged over its delay (the bench's
``cycle_jitter_averaged_pct``); the row takes the larger figure without that
mean, given under the limits below:

======  ====  ========  ============  =========  =======  ==========  =======
corner  code  period    cycle jitter  threshold  ramp     comparator  reset
======  ====  ========  ============  =========  =======  ==========  =======
tt      45    999.0 ns  0.0460%       0.0072%    0.0340%  0.0295%     0.0063%
slow    0     1021 ns   0.0372%       0.0051%    0.0265%  0.0250%     0.0052%
fast    115   1000 ns   0.0550%       0.0104%    0.0411%  0.0341%     0.0078%
======  ====  ========  ============  =========  =======  ==========  =======

The same with ``--schematic``:

======  ====  =======  ============  =========  =======  ==========  =======
corner  code  period   cycle jitter  threshold  ramp     comparator  reset
======  ====  =======  ============  =========  =======  ==========  =======
tt      71    1001 ns  0.0515%       0.0081%    0.0348%  0.0365%     0.0069%
slow    15    998 ns   0.0435%       0.0057%    0.0290%  0.0314%     0.0056%
fast    127   927 ns   0.0628%       0.0117%    0.0432%  0.0432%     0.0084%
======  ====  =======  ============  =========  =======  ==========  =======

The slow corner at -40 C and the schematic fast corner run out of frequency
code at tap 20, so their periods differ from 1 us. The schematic reads higher
because its comparator is faster (t_d 16 ns against 26 ns extracted), so the
mean over the delay passes a wider band (31 MHz against 19 MHz of noise
bandwidth).

At tt (extracted) the largest contributions per period are the comparator's
own devices (294 ps), the ramp mirror (232 ps), the OTA (153 ps), the bias
through the OTA (143 ps) and the composite resistor (116 ps). The threshold
part is mostly the bias reaching the comparators (62 ps) and the tap string
(33 ps).

Limits of the estimate
----------------------

- It is not a periodic noise analysis. Every source is taken at the
  crossing's operating point, although the mirror, the comparator's kick and
  the comparator itself move along the ramp.
- The mean over t_d models the decision, and the comparator part rests on
  it. Through the first stage alone, with no mean, the comparator part is two
  to three times as large. The log of each run above prints that case:

  ======  =======================  =======================
  corner  cycle jitter, extracted  cycle jitter, schematic
  ======  =======================  =======================
  tt      0.072%                   0.090%
  slow    0.059%                   0.072%
  fast    0.093%                   0.123%
  ======  =======================  =======================

  The bench prints this case as ``cycle_jitter_pct``, the row's figure,
  because no transient has shown that the comparator averages its input
  over its delay. It met 0.1% at every corner with the drawn blocks
  extracted, while the all-schematic fast corner would miss (0.123%). With
  the parked comparator drawn again, the switch supply and the ramp mirror
  at W 24, L 12, the stretch row reads 0.1005%, 0.0873% and 0.1175% at tt,
  slow and fast (``.ci/run`` on a clean clone of commit d55a8b8) and misses
  at tt and fast; its parts were not split again for that circuit. A transient of the oscillator with seeded noise sources sized
  from these spectra would settle which model holds.
- The parts are added as if independent. The loop cancels slow V1 noise
  between the threshold and the ramp current, which is not credited, and the
  cross term between the comparator's input noise and its kick into the ramp
  is left out.
- The tap code is 20 at every corner, not the trimmed one.
- Noise of the latch, the clock driver and the qualifier, and of the supply,
  vref and the code pins, is not counted. No mismatch samples are run.
