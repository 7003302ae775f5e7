Supply sensitivity and the switch supply
========================================

The period is 2 (k R C + t_d), so neither the supply nor V1 should enter it.
On the first drawn core the trimmed frequency still moved -1.67% and +1.99%
between 1.8 V and the supply ends at the slow corner and -40 C, most of the
drift row's margin. We split that point into its contributors, one at a
time, and took out the two that the supply really moves: the unit switches
of the array and the loop delay t_d.

Method
------

``benches/supply_decomposition.py`` runs the core of a whole-circuit signoff
run folder (its models and cells) at one temperature and pair of codes, at
1.62, 1.8 and 1.98 V, from enable low as the trim bench does. Over the whole
half periods of ramp A after 2 us it reads:

- the half period, from the latch releasing ramp A to the latch toggling;
- the loop t_d, from ramp A crossing V1 to the toggle;
- the threshold, V1 at the crossing;
- the ramp slope between 0.1 and 0.4 V, which is the copied current over C;
- the ramp start, the time to the crossing less the threshold over the slope;
- r_top, the voltage that the OTA holds across the resistor, over the ramp.

Each change from 1.8 V is converted into percent of the half period. They
add up to the change of the half period within 0.01%. With ``--hold`` the
array's switch drivers run from a fixed source, which takes the switches out.

.. code-block:: sh

   signoff sim signoff/festrimclock.toml oscillator --corner slow --out build/decomposition_run
   python3 benches/supply_decomposition.py build/decomposition_run/spec/oscillator/slow --temp -40 --codes 1,23

Slow corner, -40 C, codes 1 and 23 (the slow trim of the first drawn core),
change of the half period in percent, 1.62 V / 1.98 V:

.. list-table::
   :header-rows: 1

   * - contributor
     - first drawn core
     - switch drivers held at 1.8 V
     - switch supply, old comparator
     - parked comparator, codes 4 and 18
   * - half period
     - +1.804 / -1.900
     - +1.072 / -1.568
     - +1.064 / -1.568
     - +0.108 / -0.076
   * - loop t_d
     - +1.138 / -1.541
     - +1.129 / -1.542
     - +1.127 / -1.541
     - +0.161 / -0.091
   * - ramp current
     - +0.627 / -0.387
     - -0.143 / -0.063
     - -0.167 / -0.067
     - -0.370 / +0.017
   * - ramp start
     - +0.044 / +0.051
     - +0.086 / +0.063
     - +0.104 / +0.065
     - +0.308 / +0.023
   * - threshold at the crossing
     - -0.004 / -0.022
     - -0.001 / -0.025
     - -0.001 / -0.025
     - +0.009 / -0.025

The first two columns come from the script on main at 43476df (extracted
comparator, OTA, resistor and capacitors, the rest schematic), the third from
the core with the switch supply and the same comparator, and the last from
the core with the parked comparator (extracted) at the codes that its slow
trim chose, run on that trim bench's folder. There the loop t_d is 9.91, 9.11
and 8.66 ns at 1.62, 1.8 and 1.98 V. The ramp current and the ramp start
move against each other at 1.62 V (the slope between 0.1 and 0.4 V rises
while the top of the ramp bends), and the half period moves +0.11% and
-0.08%. The loop t_d was
33.0, 27.4 and 19.6 ns at 1.62, 1.8 and 1.98 V, and explains everything that
the switches do not. The model had read 42.4, 38.5 and 35.5 ns there: its
ramp run measures from the crossing of V1's operating point, about 6 mV above
the mean V1 at the crossing, and its t_d moved 7 ns where the whole loop's
moved 13 ns, so the plan's "+0.7% unexplained" was the comparator as well.

Of the ramp current, r_top rises 0.16% at 1.62 V (the OTA's offset moves with
its headroom) and the mirror copy about 0.02%. With the ramp start these stay
within the plan's shared 0.1% line at 1.98 V and just past it (0.06% net) at
1.62 V.

Switch supply
-------------

At code 0 or 1 nearly every unit switch conducts. Their gates were driven
from vdd, so their summed resistance, about 2% of R, moved with the supply:
+0.82% and -0.37% of R at code 0 (slow, -40 C, array alone). The plan allows
0.1% of R_min over the whole supply range.

Wider switches were simulated first (array alone, slow, -40 C, code 0):

.. list-table::
   :header-rows: 1

   * - switches
     - R from 1.8 V at 1.62 / 1.98 V
     - leakage at ff, 125 C, code 127
   * - nfet_01v8 W 4 (first drawn core)
     - +0.817 / -0.372%
     - 0.094% of the current
   * - nfet_01v8 W 16
     - +0.203 / -0.090%
     - 0.27%
   * - nfet_01v8 W 32
     - +0.102 / -0.045%
     - 0.71%
   * - nfet_01v8_lvt W 8
     - +0.220 / -0.111%
     - 0.18%
   * - nfet_01v8_lvt W 16
     - +0.111 / -0.056%
     - 0.36%

The leakage is junction leakage of the switches' diffusions, which sit at
0.3 to 0.5 V above the substrate: with the junction areas set to zero it
disappears and the width no longer matters. It grows about fifty times from
85 to 125 C, so the trim takes it at 125 C and leaves about 0.6 of it at
85 C. No width meets both lines.

A PMOS follower from a tap of the string (V_sw = V_tap + Vsg) would not
follow vdd, but its Vsg falls 0.2 V from -40 to 125 C, and the summed switch
resistance then grew from 1.5% to 5.5% of R at fast. So the level must be
fixed. ``cells/switch_supply.sch`` regulates it at 29/24 of vref:

- an NMOS pair (W 0.42, L 16, strongly inverted on 1.1 uA) compares vref with
  the tap of a 29-unit res_high_po divider (1.45 MOhm, 1 uA), over lvt PMOS
  loads that keep its headroom at 1.62 V;
- an lvt PMOS pass device (W 2, L 2) behind an hvt cut switch drives vswitch;
  it is long so that it turns off at Vsg near 0.1 V, because at fs and 125 C
  a W 4, L 0.5 pass device leaked more than the divider draws and the level
  rose 50 mV;
- Miller compensation across the pass device (0.5 pF MIM and 36 kOhm);
- the divider's top is a port of its own (sense), joined to vswitch at the
  switch drivers, so that the bench can break the loop there.

The array's switches became nfet_01v8_lvt of W 6 and its drivers run from
vswitch. At 1.45 V the summed switch resistance is the same share of R as the
W 4 switches had on 1.8 V (2.05, 2.24 and 2.53% of R at slow -40 C, tt 27 C
and fast 125 C, against 1.93, 2.20 and 2.52%), so the tap response and the
trim window do not move.

``benches/switch_supply.sp`` breaks the loop at sense, loads vswitch with
the array's drivers at code 0, and puts an AC-coupled 1.45 MOhm where the
divider was. ``signoff sim signoff/festrimclock.toml switch_supply --corner
tt,slow,fast``, schematic:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - phase margin
     - 67.1 deg
     - 74.0 deg
     - 63.7 deg
   * - unity gain
     - 0.47 MHz
     - 0.34 MHz
     - 0.52 MHz
   * - level
     - 1.4471 V
     - 1.4470 V
     - 1.4441 V
   * - level change, 1.62 to 1.98 V
     - 0.98 mV
     - 0.64 mV
     - 3.27 mV
   * - enable to within 1%
     - 1.18 us
     - 1.61 us
     - 0.95 us

The level is parked at vdd in power-down and falls to 1.45 V after enable,
because a start from ground slews on the 1.1 uA tail through the Miller
capacitor and took 3 us at slow. It dips to about 1.0 V on the way at slow
and -40 C, which slows only the first cycles after enable. The switch supply
draws about 3.2 uA (its half unit of bias, the tail's diode, the tail and the
divider), and the supply bench read 87.8 uA at tt against 84.9 uA before.

Result
------

The trim bench's supply row, the trimmed frequency at 1.62 and 1.98 V
against 1.8 V at the same temperature, read -0.09%, -0.08% and -0.10% at tt,
slow and fast (``signoff sim signoff/festrimclock.toml trim --corner
tt,slow,fast``, extracted comparator, OTA, resistor and capacitors), against
+-0.3%. The loop t_d rule of the model (1 ns between the supply ends) is still
missed at slow, where the bias block's current follows the supply; see the
comparator note.
