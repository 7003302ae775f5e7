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
       the output clamps (power_good) until about 330 ns after the switched
       supply passes 0.7 V.
     - supply and wakeup benches; a gate-level wake-up from a collapsed
       supply is not built (open)
