Real-number model of the period
===============================

``model/festrimclock_model.sv`` gives the oscillator period against the
frequency code, the tap code, temperature and supply, as equations whose
parameters come from block runs at one corner. The model bench
(``festrimclock/model.py``) makes those runs, fits the parameters, tabulates
the model in Icarus, trims it with the trim bench's steps and checks it
against one whole-circuit transient. The qualifier bench runs the same model
with its built-in tt parameters.

Equations
---------

A half period is the ramp's charge time to V1 plus the comparator and latch
delay:

.. code-block:: text

   T      = 2 (C V1 / I_ramp + t_d)
   I_ramp = g I + I_0
   I      = (V1 - V_b) / R_array
   R_array = R_0 + sum over the set bits k of dR_k
   (V1 - V_b) / R_array = V_b / R_shunt + I_dev(tap) exp(eta(tap) (V_b - 0.3 V))
   t_d    = t_d,ref (tau / tau_ref)^alpha,   tau = C V1 / I_ramp

V_b is the bottom node of the array, where the tap-gated nfet_01v8 and its
shunt sit. The device is a current source that rises a little with its drain
voltage, so the triode part of R depends on the frequency code too, and the
model solves V_b by bisection. Every parameter is known at -40, 27 and 125 C
and, where it moves with the supply, at 1.62, 1.8 and 1.98 V. The model
interpolates quadratically between them, so 85 C is the only drift point that
it does not hold as measured.

The model's interface is fixed by the qualifier bench:

.. list-table::
   :header-rows: 1

   * - item
     - function
   * - run (in)
     - core on (enable or gate_open in the macro)
   * - freq_code[6:0], tap_code[4:0] (in)
     - codes
   * - clock_raw (out)
     - low while run is low; first rising edge start_ns after run rises,
       then a toggle every half period; a high phase runs to its end when
       run falls, a low phase stops at once
   * - temp_c, vdd
     - module variables, 27.0 and 1.8 unless a testbench sets them
   * - period_ns(freq_code, tap_code, temp_c, vdd)
     - the period in ns
   * - +model_params=FILE
     - name value lines read at time 0, a table entry named with its
       indices (``array_ohms[3][1][2]``); an unknown name is fatal

The built-in defaults are the tt parameters of the run in the table below,
written into the file by ``python3 -m festrimclock.model --defaults PARAMS``.

Block runs
----------

Every run includes ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, so the OTA,
composite resistor, ramp capacitors and comparators are their extracted
layouts and the other blocks their schematics. vref is driven through
1 kOhm, as in every whole-circuit bench.

.. list-table::
   :header-rows: 1

   * - parameter
     - run
   * - R_0, dR_k
     - composite resistor alone, r_top held at V1 by an ideal source, gate at
       tap 20's voltage through 1 kOhm, codes 0, 2^k and 127, three supplies
   * - R_shunt
     - the same deck with the gate at ground, code 127
   * - I_dev(tap), eta(tap)
     - the loop at DC (tap string, bias, OTA, composite resistor, follower and
       mirror), all 32 taps at codes 0, 64 and 127. The comparators, whose
       gates draw no current at DC, were on V1 until their parked form made
       each operating point 2.6 times as slow; without them the values agree
       within 2e-10 (tt, 27 C, code 64).
       The device carries the loop current less V_b / R_shunt. Each tap's
       line through its three points is weighted by the device's share of the
       loop current.
   * - V1, g, I_0
     - the same loop at codes 0, 64 and 127 and three supplies, tap 20, with
       ramp A held at V1/2. The copy falls linearly by about 0.1% over the
       ramp, so its value at V1/2 gives the charge time.
   * - C, t_d,ref, tau_ref
     - two whole cycles at code 64, tap 20: the loop with the ramp cell, ramp
       capacitors, both comparators on the latch, and the clock driver, read
       on the second cycle. t_d is ramp A's second crossing of V1 to the
       latch's second toggle (q at vdd/2). tau is that toggle to ramp B
       passing V1, and C = I_ramp tau / V1 with the loop's copy at code 64,
       so C holds the comparator's charge and the charge that the reset
       switch leaves at the release.
   * - alpha
     - the same two cycles at codes 0 and 127, 27 C and 1.8 V
   * - start_ns
     - 1200 ns from the wake-up budget, not measured by this bench

The ramp runs read the second cycle since the ramp mirror grew to W 24,
L 12 (``doc/notes/untrimmed_spread.rst``). Its gate then takes more than one
cycle to reach the steady swing of a running loop, and a run that read the
first cycle (ramp B's first run after the first toggle) came out 0.5% short
against the steady cycles at fast, 27 C, 1.8 V and code 64: 368.2 ns against
370.2 ns from the second cycle on, while the old mirror gave 370.2 ns on
every cycle. The first cycle's t_d was also 0.7 ns long with either mirror
(13.9 against 13.2 ns). These figures come from the model's ramp deck at fast
rerun for five cycles with comparator B on the latch, outside the project.
With the first cycle the model read +0.69% against the transistors at fast
(code 126, tap 13) and failed model_agreement; with the second it reads
+0.18% at code 124, and the spread of the error over the codes fell from
0.65% to 0.23% at fast. The runs step at the trim bench's 1 ns, as the
transistor runs that judge the model do.

The bench also prints the unit switch alone (kit device W 4, L 0.15, gate at
1.8 V, source at 0.4 V) and the unit as bit 3's step plus that switch. Neither
enters the model, because the array runs carry the switches at their real
source voltages.

The model is tabulated over all 128 frequency codes and 32 taps at the twelve
drift points and at 125 C. The trim then takes the code nearest 1.000 MHz at
tap 20 over all codes, runs ``trim.tap_for_target`` over all 32 taps at that
code with the corner's ``HOT_OFFSET_PCT``, checks that the -40 C offset moves
against the 125 C offset at the chosen tap and its neighbours, and takes the
code again. The range and the steps are those of the model at 27 C and 1.8 V
at the trimmed tap. The whole-circuit check runs the trim bench's deck
(``trim.bench_circuit``) at the trimmed codes and at codes 0 and 127 through
the trim bench's ``trim.Circuit``, which reads two periods from 2 us. Each
run lasts as long as the model's frequency at its code needs, one and a half
periods past the third rising edge after 2 us and at least 5.5 us: code 127
at slow runs near 0.59 MHz and gets about 7.9 us.

The block runs go six at a time. Each loop deck holds one frequency code (32
taps and the mirror at three supplies), so that the nine of a corner run
side by side, and the model's table is written by four vvp runs at once. At
tt with nothing else running (``signoff sim signoff/festrimclock.toml model
--corner tt``, schematic with the drawn blocks extracted), before the ramp
runs read two cycles and the loop runs dropped the comparators, the bench took 66 s:
44 s of block runs, 3 s of table and 19 s of whole-circuit check. As a
planted fault's bench it runs with little else beside it, two corners at a
time.

Results
-------

Parameters at 27 C and 1.8 V and the printed figures, from the model bench
in ``.ci/run`` on a clean clone of commit d55a8b8 (drawn blocks extracted,
the rest schematic):

.. list-table::
   :header-rows: 1

   * - item
     - tt
     - slow
     - fast
   * - R_0 (code 0), kOhm
     - 27.53
     - 31.46
     - 23.54
   * - sum of dR_k, kOhm
     - 156.70
     - 176.48
     - 134.88
   * - dR_0, Ohm
     - 1244.3
     - 1404.0
     - 1069.7
   * - R_shunt, kOhm
     - 181.3
     - 204.8
     - 155.8
   * - I_dev at tap 20, nA (-40, 27, 125 C)
     - 52.4, 146.2, 331.1
     - 30.9, 97.2, 245.1
     - 85.5, 212.8, 436.5
   * - eta at tap 20, 1/V (-40, 27, 125 C)
     - 0.129, 0.099, 0.078
     - 0.139, 0.102, 0.048
     - 0.120, 0.097, 0.110
   * - V1, V
     - 0.49279
     - 0.49335
     - 0.49188
   * - g, I_0
     - 0.99855, 5.48 nA
     - 0.99867, 4.42 nA
     - 0.99842, 7.02 nA
   * - C, pF (-40, 27, 125 C)
     - 1.836, 1.825, 1.808
     - 2.073, 2.063, 2.046
     - 1.614, 1.602, 1.589
   * - t_d,ref at 27 C and 1.62, 1.8, 1.98 V, ns
     - 15.26, 14.87, 14.61
     - 17.35, 16.74, 16.35
     - 13.56, 13.20, 12.95
   * - alpha
     - 0.132
     - 0.122
     - 0.177
   * - unit switch against R_lsb
     - 2.64%
     - 2.78%
     - 2.60%
   * - trimmed codes (frequency, tap)
     - 52, 16
     - 4, 18
     - 124, 13
   * - model at the trimmed codes, MHz
     - 1.00183
     - 0.99867
     - 1.00028
   * - transistors there, MHz
     - 1.00116
     - 0.99889
     - 0.99852
   * - error_pct (limit +-0.5%)
     - +0.067%
     - -0.022%
     - +0.176%
   * - code 0, code 127 against transistors
     - -0.044%, +0.199%
     - -0.025%, +0.281%
     - -0.038%, +0.194%
   * - trim_range_pct (limit 25% or more)
     - 26.56%
     - 26.55%
     - 26.52%
   * - trim_step_max_pct (limit 0.6%)
     - 0.576%
     - 0.577%
     - 0.575%
   * - trim_step_min_pct (limit 0 or more)
     - 0.236%
     - 0.197%
     - 0.263%
   * - model drift, worst (no row)
     - +0.57%
     - +0.83%
     - -0.56%
   * - t_d at -40 C and 1.62, 1.98 V, ns
     - 14.77, 13.92
     - 16.92, 15.60
     - 13.25, 12.42
   * - delay_supply_ns, delay_curvature_ns
     - -0.847, +0.201
     - -1.316, +0.210
     - -0.823, +0.129

In that run the bench took 4.3 to 4.5 minutes at each corner, beside the
other benches of the whole run.

The range is smaller than the composite resistor's own 27.3% to 27.5% (its
configuration, same layout), because t_d and the fixed part of the period do
not scale with the code. On the first drawn core the largest step was code 0
to 1 and the smallest the 63 to 64 carry at every corner; which steps they
are was not read again on the present circuit.

The planted fault ``tests/faults/trim_segment_short.patch`` builds bit 6 from
seven units. On a patched copy at tt (``make cells layout``, then the same
``signoff sim``), the model bench gave trim_step_min_pct = -2.95% and
trim_range_pct = 24.63%, while the model still met model_agreement
(-0.07%).

Finding the misses
------------------

The first cut of the model read 2.4% fast at tt, and its error grew from 1.8%
at tap 0 to 3.5% at tap 31. We ran the trim bench's deck at seven points with
V1, the ramps, the gate tap and the array's bottom node saved (scratch decks
under ``build/``, tt, drawn blocks extracted) and compared each term with the
block runs:

- vref. The loop run had driven vref directly, but every whole-circuit bench
  drives it through 1 kOhm, and the string's current drops V1 by 6.4 mV and
  the tap gate by 7.9 mV there. The lower gate takes about a fifth of the
  device current, which is why the error grew with the tap. The block runs now
  drive vref through 1 kOhm, and the error fell to +0.5% with no tap
  dependence.
- Ramp capacitance. A run that swept the ramp up to V1 and back with an ideal
  source, cancelling the mirror current between the two slopes, read 1.828 pF.
  In the oscillator the released ramp first falls about 3 mV below ground as
  the reset switch turns off, and reaches V1 about 9 ns later than 1.828 pF
  gives. The half-cycle run takes the release with it and reads 1.864 pF.
- Delay. A comparator fed an ideal ramp at the oscillator's 1.07 V/us read
  t_d 0.9 ns short of the oscillator (31.9 against 32.8 ns at code 46). The
  ideal source keeps its slope through the crossing, where the real ramp's
  load changes as the comparator's tail hands over. The half-cycle run uses the
  real ramp.

Where the model misses
----------------------

- At code 127 the model reads 0.19% to 0.28% above the transistors at every
  corner, and at code 0 within 0.05% (results above). With the first-cycle
  runs of the older model, code 0 had read 0.22% to 0.28% below, because its t_d came from a cycle without an
  earlier reset kick on V1 (31.95 ns at tt against 31.34 ns in the running
  oscillator, scratch decks of that time); the second-cycle runs have that
  kick.
- Supply at slow, on the first drawn core (before the switch supply). At
  code 0, tap 22 the model moved -1.49% and +0.90% at
  1.62 and 1.98 V (27 C) and +2.93% at -40 C and 1.98 V, against -1.39%,
  +0.84% and +2.41% in three scratch runs of the trim bench's deck; it was
  not compared again on the present circuit. The
  model's drift is printed as model_drift_pct, which no row judges, and the
  bench checks the model against transistors at 27 C and 1.8 V only.
- The device line of each tap meets the loop runs within 0.02% of the loop
  current at 27 C and within 0.19% at 125 C for taps up to 24 (tt). Above tap
  24 at 125 C the device leaves saturation at code 127 and the line departs by
  up to 1.4%, at taps that no corner's trim reaches. At tt, code 46, tap 20
  and 125 C the model reads 0.99002 MHz against 0.99120 MHz in a scratch run
  of the trim bench's deck, the same -0.12% as at 27 C.
- Mismatch is not modelled. The start delay is a budget figure.
