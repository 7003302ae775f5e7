Temperature compensation of the composite resistor
==================================================

The ramp current is V1 / R, where R is the trim array of res_high_po in series
with a triode nfet_01v8 at its grounded end. The poly rises with temperature,
so the triode device must fall. Its resistance falls with temperature only at
small overdrive, and near 0.1 V of overdrive it leaves triode when cold. We
therefore searched the composite resistor by simulation rather than by hand.

Sweep
-----

``benches/composite_sweep.py`` forces 0.5 V across the resistor, as the OTA
loop does, and sweeps the gate tap voltage from 0.50 to 1.20 V in 5 mV steps
at -40, 0, 27, 85 and 125 C. It covers five triode W/L ratios at L = 2 um,
shunts of none, 25, 50 and 100 kOhm of res_high_po across the device, and the
poly share from 90 to 340 kOhm, so that the device Vds runs from about 20 mV
to 0.3 V. For each device and shunt it keeps the poly value that gives
250 kOhm at 27 C, then reads the drift of the current over temperature.

.. code-block:: sh

   python3 benches/composite_sweep.py --folder build/sweep_tt --output sweep_tt.json
   python3 benches/composite_sweep.py --process ss --res high --folder build/sweep_ss
   python3 benches/composite_sweep.py --process ff --res low --folder build/sweep_ff

Each run takes about 45 s on one thread. Results (schematic, resistor alone):

.. list-table::
   :header-rows: 1

   * - corner
     - best point
     - worst drift over -40 to 125 C
   * - tt
     - W/L 4/2, 50 kOhm shunt, gate 0.550 V
     - 0.43% (+0.43% at -40 C, +0.36% at 85 C, -0.12% at 125 C)
   * - ss, res high
     - best gate 0.555 to 0.560 V
     - 0.71 to 0.87%
   * - ff, res low
     - best gate 0.540 V
     - 1.30%

The chosen point puts about 42 kOhm of the 250 kOhm in the device at 27 C and
about 80 mV across it. The bow is centred when the 125 C current sits 0.12%
below the 27 C current, which is the design constant of the trim
(``HOT_OFFSET_PCT`` in ``festrimclock/trim.py``). Near -40 C the drift moves
about 0.25% for each 5 mV of gate voltage, so one tap step of 8.3 mV moves it
by about 0.4%, inside the 0.5% that the tap must resolve.

Other devices came close at one corner each: W/L 0.5 with a 100 kOhm shunt
reached 0.78% at ss, and at a gate of 0.575 V it reached 0.43% at ff.

Whole circuit
-------------

The resistor holds its current over temperature inside the circuit too.
``benches/ramp_load.py`` (tt, code 62, 0.49 V at the top and 0.54 V of gate,
schematic) reads the cell at 262.8, 265.0 and 266.1 kOhm at -40, 27 and
125 C, and the mirror copies 1.868, 1.853 and 1.848 uA into a ramp held at
0.3 V.

The oscillator period does not follow. The first trim bench at tt (schematic)
found the frequency 8.4% low at 125 C, and a worst drift of -12%. Whole-circuit transients at code 62 and
tap 12 (tt, schematic) show the same ramp current at 27 and 125 C, but a ramp
time that implies an effective ramp capacitance of 1.76 pF at 27 C and
1.94 pF at 125 C. The cause is the comparator input device on the
ramp. Its drain sits on an NMOS diode near 0.6 V, so while the ramp is low
the device is in triode and loads the ramp with its gate-drain capacitance.
The same script reads the input capacitance of one comparator at 0.507 pF
with the ramp at 0.1 V and 0.159 pF at 0.3 V (27 C), against 0.652 and
0.459 pF at 125 C, because the input device's lower threshold when hot leaves
it in triode over more of the ramp.
See the comparator note for the fix.
