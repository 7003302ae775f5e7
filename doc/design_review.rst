Design review
=============

The plan was broken against concrete cases before any circuit was drawn, and
again after the first plan was fixed. Each row gives the failing case, its
severity, the fix that the circuit now carries and the run or test that covers
it. Rows marked open are in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A pfet_01v8 pair with its gates at V1 = 0.5 V needs about 1.17 V of
       Vsg at 2 uA (1.26 V at -40 C), so the OTA and comparator tails lose
       their current at 1.62 V.
     - serious
     - Every PMOS input pair and the ramp mirror are pfet_01v8_lvt. Each
       comparator input device is about 100 um2 for offset, and its
       capacitance is part of the ramp capacitance.
     - ota and comparator benches at the slow corner
   * - R2
     - res_high_po has a positive TC and the triode device is negative only
       below about 0.17 V of overdrive. At low Vds the device saturates cold,
       and no first-order series point is better than about 3%.
     - serious
     - Simulated search of the composite resistor inside the loop over tap
       voltage, device size and a res_high_po shunt (see the temperature
       compensation note). The trim aims 125 C at a fixed offset that centres
       the bow.
     - trim bench (drift row, open), composite resistor sweep
   * - R3
     - The wake-up budget summed to 5.5 us against 5 us.
     - serious
     - Two cycles are counted from the first clock_raw edge, with bias and
       loop settled by 1.5 us.
     - wakeup bench (ready_us, first_period_error_pct)
   * - R4
     - Closing the gate asynchronously on enable low cuts a 0.5 us phase into
       a runt, and a synchronous clear leaves an unknown count because the
       clock stops with the core.
     - serious
     - Count and clock_ready clear asynchronously. The gate changes only on the
       falling edge of clock_raw, and the core stays on through gate_open until
       the phase in progress has ended.
     - wakeup bench (runt_pulses), qualifier testbench
   * - R5
     - Standard-cell leakage alone reaches about 1 uA at fast and 125 C, and
       d_cosim draws no current, so the supply bench would pass a failing
       macro.
     - serious
     - An hvt header powers the qualifier only while the core is on, and its
       outputs are clamped low while off.
     - supply bench at fast (powerdown row open until the gate-level
       qualifier is in the off run)
   * - R6
     - The trim window ignored t_d and the corner factors, so code 127 missed
       the fast corner.
     - serious
     - R C + t_d = 500 ns at the nominal code, with ends at 0.77 and 1.345 of
       the nominal resistance.
     - trim bench at every corner
   * - R7
     - Equal switches give a 0.60 to 0.66% carry step from code 7 to 8.
     - serious
     - One unit switch per unit resistor, so bit k has Ron = 2^k r.
     - trim_step and trim_monotonic (model, open)
   * - R8
     - A pair drawn without interdigitation stays DRC and LVS clean, so that
       fault could never be caught.
     - minor
     - The layout fault is a missing contact in the pair, which LVS catches.
     - layout fault (open, no layout yet)
   * - R9
     - The res_high_po head was counted twice.
     - minor
     - One head element, 345.8 Ohm um / (w + 0.156 um), in every length
       calculation.
     - none needed

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - Near the edge of triode the device current saturates, so the frequency
       code could lose range, and a model built on triode resistance against
       tap code alone would hide it.
     - serious
     - The case does not hold at the chosen point, whose device sits at about
       80 mV of Vds, well inside triode. The whole circuit at tt runs at
       1.146 MHz at code 32 and 0.883 MHz at code 96 (trim bench step 1 in
       ``signoff run``, schematic). The oscillator bench's deck at tt with
       tap 31 and the frequency code changed gives 1.595 MHz at code 0 and
       0.864 MHz at code 127 (schematic), a range of 29.7%. The model must
       still take triode resistance against the frequency code too and
       check both end codes on transistors.
     - composite resistor sweep; model rows (open, model not built)
   * - S2
     - With core_enable = enable or clock_out, enable falling inside the
       clock_raw to clock_out delay cuts the edge already in the driver to a
       runt of about 1 ns.
     - serious
     - The core is held on by gate_open, not by clock_out, and gate_open falls
       only on a falling edge of clock_raw.
     - wakeup bench, with a fine sweep of the enable fall around a clock_raw
       rising edge
   * - S3
     - Nothing clears the qualifier while its switched supply rises, so its
       flip-flops can power up with clock_ready set.
     - serious
     - An always-on supply detector in the power switch holds the clear and
       the output clamps (power_good) until about 0.5 us after the switched
       supply passes 0.7 V.
     - supply and wakeup benches; the wakeup_gates bench, a wake-up of the
       gate-level qualifier on the kit's cells from a collapsed supply
       (rows gate_level_early_ready, gate_level_runt_pulses and
       gate_level_ready_drops)

Review of the first circuit
---------------------------

The first whole circuit was read as netlists and waveforms, at the hot and
cold crossings too, and the changed plan was read again by two fresh
reviewers who worked cases with short runs of single devices and the
comparator pair. Their findings are C1 to C25.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - The comparator's input drains sat on an NMOS diode near 0.8 V, so the
       ramp-side device was in triode with the ramp low and loaded the ramp
       with 78, 147 and 247 fC at -40, 27 and 125 C. The trimmed oscillator
       drifted -12.3% at tt.
     - serious
     - Folded cascode with the input drains held near 0.1 V, body on the
       tail. The charge is 18 to 38 fC (comparator note).
     - drift at every corner (trim bench); ``benches/comparator_charge.py``
   * - C2
     - The V1-side device couples the tail's rise into V1, so the threshold
       at the crossing sat 14 mV above the mean of V1 and moved 4.4 mV from
       27 to 125 C.
     - serious
     - V1 is driven from a 72 kOhm string, about 19 kOhm at the V1 tap.
     - threshold bench, row threshold_at_crossing (open, see
       ``signoff/pending``)
   * - C3
     - The comparator delay was 19.6 ns at tt and 21.9 ns at slow, and at
       fast it tripped early.
     - serious
     - The early trip is gone. The delay of the folded cascode is still
       about 17 ns at tt.
     - comparator_delay (open, attempts in the comparator note)
   * - C4
     - Trim step 2 extrapolated from taps 8 and 16 and clamped silently.
     - serious
     - A coarse scan, an extremum search and a bisection on the design
       branch, with an error that names the corner.
     - ``tests/test_trim.py``; trim bench at every corner
   * - C5
     - Power-down drew 8747 nA at fast, 125 C, mostly in the clock driver,
       and the qualifier was not in the figure.
     - serious
     - Every PMOS with the supply across it in power-down is hvt, long or
       stacked; the gate-level qualifier sits behind its hvt header in the
       supply bench.
     - powerdown_current at fast; per-block split in the power-down note
   * - C6
     - Comparator offset 1.98 mV, untrimmed sigma 1.11% and phase margin
       63.8 deg were met by a hair on the schematic.
     - minor
     - Larger input pair (offset), nulling resistor of about 49 kOhm
       (phase margin).
     - comparator_offset_sigma, untrimmed_sigma, ota_phase_margin
   * - C7
     - pfet_01v8 at W 0.42, L 20 fails BSIM4's parameter check at ss, hidden
       by ng_nomodcheck.
     - minor
     - Both weak pull-ups are W 0.5, L 20, which passes at every corner.
     - crossings note (every bench rerun without ng_nomodcheck)
   * - C8
     - The comparator's output was a class-A stage.
     - minor
     - Two CMOS inverters drive the latch.
     - comparator schematic
   * - C9
     - Both comparators fire at core start-up and the latch state depends on
       history.
     - minor
     - The latch is held clear until power_good, after the bias is up, and
       the floating nodes of the OTA and comparators are parked while off.
     - wakeup bench, row wakeup_repeat (two wake-ups in one transient)
   * - C10
     - A capacitor on V1 or an RC for each threshold does not hold the
       threshold at the crossing, and 10 pF slows V1's settling.
     - serious
     - V1 from a stiffer string (about 19 kOhm), with 5 pF that keeps a
       ramp reset's kick near 20 mV and settles in about 95 ns.
     - threshold bench, rows threshold_at_crossing and v1_settling
   * - C11
     - At ff and 125 C a 0.25 V drain leaves the input device in triode.
     - serious
     - Input drains near 0.08 V at balance and 0.12 V with the ramp at
       ground.
     - comparator note, charge curve at ff (1.97 fC from the straight line)
   * - C12
     - Clearing gate_open with enable would cut a high phase into a runt.
     - serious
     - gate_open changes only on a falling edge of clock_raw or through the
       supply detector.
     - wakeup bench, runt_pulses
   * - C13
     - Every regular-Vt device with the supply across it in power-down
       leaks, not only those in the always-on path.
     - serious
     - The rule covers every block.
     - powerdown_current; the power-down note's table of off devices
   * - C14
     - A folded cascode within 20 uA caps the tail near 8 uA, which gives
       about 22 ns of delay at ff.
     - serious
     - Sized from t_d = sqrt(2 C dV / (gm s)); the delay is still missed.
     - comparator_delay (open)
   * - C15
     - The 10 fC rule for the change of charge fails at tt on the plan's own
       data, and most of that change is linear.
     - minor
     - The rule is the residual from the straight line through 27 and 125 C,
       at most 2 fC.
     - comparator note
   * - C16
     - Bracketing between taps 0 and 31 assumes a monotonic response.
     - minor
     - Coarse scan and extremum search; the model will scan all 32 codes.
     - ``tests/test_trim.py``
   * - C17
     - The plan's active-current figure did not match its block rows.
     - minor
     - Budget restated; the comparators take about 24 uA each.
     - active_current
   * - C18
     - The first point's tap never brought the 125 C offset above -0.45%.
     - serious
     - A new resistor point (W 1, L 4 device in weak inversion, 181 kOhm
       shunt) whose design branch spans about -4.9% to +3.5% at tt.
     - tap response tables in the temperature compensation note; trim
       bench at every corner
   * - C19
     - Both ramps at the rail with both latch outputs low was a stable state.
     - serious
     - Reset-dominant latch; the trim and oscillator benches start from
       enable low.
     - row dead_state_recovery (``benches/deadlock.sp``)
   * - C20
     - A source follower as threshold buffer moves the threshold by its Vgs.
     - serious
     - No follower; the thresholds are V1 itself, from a stiffer string.
     - threshold bench
   * - C21
     - Comparators of 35 uA, a buffer and a doubled MIM overrun 100 uA.
     - serious
     - Comparators within 25 uA, no buffer, the string 11 uA more.
     - active_current
   * - C22
     - The rest of the loop adds 0.7 to 1.0% of linear drift at 125 C.
     - serious
     - The tap cancels the linear part; the resistor's own departure from
       the straight line is bounded instead.
     - temperature compensation note; drift at every corner
   * - C23
     - The same 125 C target can be bracketed on both sides of the
       extremum.
     - serious
     - The design branch is fixed (a higher tap raises the hot offset); the
       trim brackets only there.
     - ``tests/test_trim.py``; trim bench
   * - C24
     - The res_high_po head has its own TC.
     - minor
     - Every length includes the head at its width, and the centring offset
       is taken from the simulated curve at each corner.
     - ``benches/composite_taps.py``
   * - C25
     - Decoupling on a threshold buffer buys nothing at the crossing, and a
       feedback buffer needs its own stability check.
     - minor
     - No buffer; the 5 pF on V1 is sized from the kick of a ramp reset,
       not from the threshold.
     - threshold bench; mismatch sweep through the trim

Review of the drawn core
------------------------

The drawn core was read as netlists and waveforms after a clean-clone run:
the extracted comparator's internal nodes at tt, slow and fast, the trim logs,
and the trim bench run at the skewed process corners and on other corners'
headers. The rows below are those that this revision of the core closes or
keeps open.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - The folded-cascode comparator missed the delay row 2.6 to 3.3 times
       (26.4, 33.0 and 26.1 ns extracted): two lags of about 6.7 ns and a
       second stage that slewed 0.42 V on 3 uA.
     - serious
     - Three candidates simulated side by side; the kept one is parked by
       the latch while its ramp is held, so it runs on about 49 uA when
       active, with a chain of lags near 1 ns and a matched class-AB output.
       7.85, 7.54 and 9.07 ns extracted alone, 8.61, 9.86 and 8.24 ns in the
       macro's bench.
     - comparator_delay in both configurations; the comparator note's
       tables
   * - D2
     - The skewed third inverter let the comparator fire 34 mV early at sf,
       -40 C and 1.98 V, and the trimmed drift read +7.43% there.
     - serious
     - The output stage's trip is set by copies of one unit; no skewed
       device sets the decision.
     - ``make comparator-corners`` at tt, slow, fast, sf and fs (crossings
       note)
   * - D3
     - The drift was almost all supply: -1.67% and +1.99% at slow and
       -40 C.
     - serious
     - Loop t_d nearly independent of the supply, and the array's switch
       drivers on a regulated 1.45 V (switch supply).
     - supply_sensitivity row on the trim bench (-0.09, -0.08 and -0.10%)
   * - D7
     - Every net of the drawn comparator ran on a full-width channel track.
     - serious
     - Stages in signal-flow order, each net between its own devices; each
       signal node's extracted wiring beside its estimate in the comparator
       note.
     - comparator configuration; comparator note
   * - D8
     - Offset sigma 1.88 mV extracted in the comparator's own
       configuration.
     - minor
     - 1.71 mV now; the pair, the output mirrors and the sinks share it.
       The 1.7 mV aim is missed by 0.01 mV.
     - comparator_offset_sigma in both configurations
   * - D10
     - The supply split did not close: about +0.7% at 1.98 V was not
       explained.
     - serious
     - ``benches/supply_decomposition.py`` splits the half period; the
       loop t_d of the whole circuit moved 13.4 ns (the model had read 7 ns),
       which closes it. The switches' share is now within 0.02%.
     - supply note
   * - D11
     - The plan had three rules for the comparator's delay, while the
       period sees the loop t_d.
     - serious
     - One rule on the model's loop t_d, printed as delay_supply_ns and
       delay_curvature_ns; the supply part is open at slow (-1.35 ns, the
       bias block's current rises 7%).
     - loop_delay_supply and loop_delay_curvature rows; signoff/pending
