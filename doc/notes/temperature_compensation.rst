Temperature compensation of the composite resistor
==================================================

The ramp current is V1 / R, where R is the trim array of res_high_po in series
with an nfet_01v8 at its grounded end, shunted by res_high_po. The poly rises
about 6% from 27 to 125 C. The device is biased in weak inversion near 0.6 V of
gate and about 0.3 V of drain, where its current rises steeply with
temperature. When cold it carries little and the shunt sets the lower part of
R; when hot it takes over from the shunt. The gate tap sets how much it takes,
so the tap moves the 125 C offset of the current over several percent.

The trim aims the 125 C offset of the current at about +1.5%, which cancels
the rest of the loop (the comparator charge, t_d and the threshold make the
frequency fall by about 1.5% at 125 C). A higher tap raises the 125 C offset on
the design branch, as ``BRANCH_SLOPE = +1`` in ``festrimclock/trim.py``
expects.

Point
-----

.. list-table::
   :header-rows: 1

   * - part
     - value
   * - device
     - nfet_01v8, W 1, L 4, about 0.3 V of drain at the nominal code
   * - shunt
     - 181 kOhm of res_high_po (w 1) in 8 segments
   * - unit resistor
     - 9480 Ohm (w 1), R_lsb 1185 Ohm
   * - fixed units
     - 2
   * - unit switch
     - nfet_01v8 W 9, L 0.15 (unchanged)
   * - tap window
     - (54 + k) x 1.2/144 V, 0.450 to 0.708 V, one string unit a tap (unchanged)

Search
------

The device was chosen from I-V tables of thirteen nfet_01v8 sizes (W 0.5 to 4,
L 2 to 20) at -40, 27 and 125 C at tt, ss with res high and ff with res low.
A solver placed each size behind 0.5 V with a shunt of 80 to 320 kOhm, set the
series poly for 250 kOhm at 27 C at every gate voltage, and read the 125 C
offset and the -40 C departure from the straight line through the 27 and
125 C values. Only the rising branch of the 125 C offset (below its maximum) is
useful. The falling branch, where the device is in strong inversion, bows by
2% to 20%. The search kept sizes whose rising branch passes +1.5% with a
departure inside 0.5% at every corner, also at the resistance of the codes
that the slow and fast corners use. Candidates were then checked on the cell.

``benches/composite_taps.py`` holds 0.5 V across the cell's r_top at 17 codes
(every eighth and 127, interpolated between, since R is linear in the code)
and sweeps vgate over the 32 taps at -40, 27 and 125 C, at tt (1.8 V), ss
with res high (1.62 V) and ff with res low (1.98 V). At each tap it takes the
code nearest 250 kOhm at 27 C.

.. code-block:: sh

   python3 benches/composite_taps.py --folder build/composite_taps

Attempts
--------

The old point (W 4, L 2, 50 kOhm shunt, 80 mV on the device) has its 125 C
offset peak at about -0.45% inside the window, so it can't cancel the rest of
the loop. Attempts on the cell (schematic, the command above):

.. list-table::
   :header-rows: 1

   * - point
     - 125 C branch (tt / ss / ff)
     - -40 C from line at +1.5% (tt / ss / ff)
     - result
   * - W 2, L 4, 160 kOhm shunt in 107 segments, 4 fixed units
     - -2.99 to +10.8% (tt)
     - +1.68% (tt)
     - missed; the solver had counted on the res_high_po head TC to cancel
       the bow, but in the kit models used here a short segment tracks the
       body (a w 1 unit and an l 1600 shunt both read -2.8% and +6.0% at
       -40 and 125 C), so the heads bought nothing
   * - W 1, L 4, 190 kOhm shunt, 1 fixed unit
     - -4.6 to +4.2 / -4.9 to +4.9 / -4.4 to +3.2%
     - +0.41 / +0.57 / +0.11%
     - missed at ss by 0.07%
   * - W 1, L 4, 181 kOhm shunt, 2 fixed units
     - -4.7 to +3.7 / -4.9 to +4.4 / -4.5 to +2.7%
     - +0.25 / +0.43 / -0.09%
     - chosen

Tap response
------------

Offsets of the current from 27 C with 0.5 V across r_top, at the code nearest
250 kOhm at 27 C at each tap (schematic, the command above). The departure is
the -40 C offset less the straight line through the 27 and 125 C values. Taps
0 to 28 (tt), 0 to 31 (ss) and 0 to 25 (ff) are the design branch.

.. list-table::
   :header-rows: 1

   * - tap
     - vgate (V)
     - tt -40 / 125 C (%)
     - tt from line
     - ss -40 / 125 C (%)
     - ss from line
     - ff -40 / 125 C (%)
     - ff from line
   * - 0
     - 0.4500
     - +2.83 / -4.67
     - -0.36
     - +2.91 / -4.90
     - -0.44
     - +2.74 / -4.45
     - -0.30
   * - 1
     - 0.4583
     - +2.80 / -4.55
     - -0.31
     - +2.88 / -4.80
     - -0.40
     - +2.69 / -4.30
     - -0.25
   * - 2
     - 0.4667
     - +2.76 / -4.41
     - -0.25
     - +2.86 / -4.69
     - -0.35
     - +2.64 / -4.13
     - -0.18
   * - 3
     - 0.4750
     - +2.72 / -4.25
     - -0.19
     - +2.83 / -4.56
     - -0.29
     - +2.58 / -3.94
     - -0.11
   * - 4
     - 0.4833
     - +2.66 / -4.07
     - -0.12
     - +2.78 / -4.41
     - -0.23
     - +2.51 / -3.73
     - -0.04
   * - 5
     - 0.4917
     - +2.60 / -3.87
     - -0.05
     - +2.74 / -4.25
     - -0.16
     - +2.42 / -3.50
     - +0.03
   * - 6
     - 0.5000
     - +2.52 / -3.65
     - +0.03
     - +2.68 / -4.06
     - -0.09
     - +2.32 / -3.25
     - +0.10
   * - 7
     - 0.5083
     - +2.43 / -3.40
     - +0.11
     - +2.62 / -3.86
     - -0.02
     - +2.21 / -2.97
     - +0.18
   * - 8
     - 0.5167
     - +2.33 / -3.13
     - +0.19
     - +2.54 / -3.63
     - +0.06
     - +2.07 / -2.67
     - +0.25
   * - 9
     - 0.5250
     - +2.20 / -2.83
     - +0.27
     - +2.45 / -3.37
     - +0.14
     - +1.91 / -2.35
     - +0.31
   * - 10
     - 0.5333
     - +2.06 / -2.51
     - +0.34
     - +2.34 / -3.09
     - +0.23
     - +1.73 / -2.00
     - +0.36
   * - 11
     - 0.5417
     - +1.89 / -2.16
     - +0.41
     - +2.22 / -2.78
     - +0.31
     - +1.52 / -1.64
     - +0.40
   * - 12
     - 0.5500
     - +1.70 / -1.79
     - +0.48
     - +2.07 / -2.45
     - +0.39
     - +1.28 / -1.26
     - +0.43
   * - 13
     - 0.5583
     - +1.48 / -1.40
     - +0.52
     - +1.90 / -2.09
     - +0.47
     - +1.02 / -0.86
     - +0.43
   * - 14
     - 0.5667
     - +1.23 / -0.99
     - +0.55
     - +1.70 / -1.70
     - +0.53
     - +0.73 / -0.46
     - +0.41
   * - 15
     - 0.5750
     - +0.95 / -0.56
     - +0.56
     - +1.47 / -1.29
     - +0.59
     - +0.41 / -0.06
     - +0.37
   * - 16
     - 0.5833
     - +0.63 / -0.12
     - +0.55
     - +1.21 / -0.86
     - +0.62
     - +0.06 / +0.34
     - +0.30
   * - 17
     - 0.5917
     - +0.29 / +0.32
     - +0.51
     - +0.92 / -0.42
     - +0.64
     - -0.30 / +0.74
     - +0.20
   * - 18
     - 0.6000
     - -0.08 / +0.76
     - +0.44
     - +0.60 / +0.04
     - +0.63
     - -0.69 / +1.12
     - +0.08
   * - 19
     - 0.6083
     - -0.47 / +1.19
     - +0.35
     - +0.25 / +0.51
     - +0.60
     - -1.08 / +1.48
     - -0.07
   * - 20
     - 0.6167
     - -0.88 / +1.61
     - +0.22
     - -0.13 / +0.97
     - +0.54
     - -1.49 / +1.81
     - -0.25
   * - 21
     - 0.6250
     - -1.31 / +2.01
     - +0.07
     - -0.54 / +1.44
     - +0.44
     - -1.89 / +2.10
     - -0.45
   * - 22
     - 0.6333
     - -1.74 / +2.39
     - -0.10
     - -0.97 / +1.89
     - +0.32
     - -2.28 / +2.35
     - -0.67
   * - 23
     - 0.6417
     - -2.17 / +2.74
     - -0.30
     - -1.41 / +2.32
     - +0.17
     - -2.65 / +2.54
     - -0.91
   * - 24
     - 0.6500
     - -2.59 / +3.05
     - -0.51
     - -1.87 / +2.73
     - -0.00
     - -3.00 / +2.65
     - -1.19
   * - 25
     - 0.6583
     - -3.00 / +3.30
     - -0.74
     - -2.32 / +3.10
     - -0.20
     - -3.32 / +2.68
     - -1.49
   * - 26
     - 0.6667
     - -3.38 / +3.51
     - -0.98
     - -2.77 / +3.44
     - -0.42
     - -3.60 / +2.59
     - -1.83
   * - 27
     - 0.6750
     - -3.74 / +3.65
     - -1.24
     - -3.20 / +3.73
     - -0.65
     - -3.83 / +2.34
     - -2.23
   * - 28
     - 0.6833
     - -4.05 / +3.72
     - -1.51
     - -3.61 / +3.98
     - -0.89
     - -4.00 / +1.92
     - -2.69
   * - 29
     - 0.6917
     - -4.33 / +3.67
     - -1.82
     - -3.99 / +4.18
     - -1.13
     - -4.11 / +1.45
     - -3.12
   * - 30
     - 0.7000
     - -4.55 / +3.52
     - -2.14
     - -4.33 / +4.32
     - -1.38
     - -4.16 / +0.96
     - -3.50
   * - 31
     - 0.7083
     - -4.71 / +3.19
     - -2.53
     - -4.63 / +4.38
     - -1.63
     - -4.13 / +0.40
     - -3.86

At +1.5% the target sits at tap 19.7 (tt), 21.1 (ss) and 19.1 (ff). One tap
step moves the 125 C offset by 0.36% to 0.46% there and the -40 C departure
by at most 0.20%. The codes that the corners use change little. At the code
for 200 kOhm at tt (code 9) the departure at the target is +0.25% (tt),
+0.42% (ss) and -0.16% (ff), and at the code for 325 kOhm (code 121) it is
+0.25%, +0.45% and -0.11%, with the branch reaching at least +2.55%.

The trim range at the target tap, 27 C:

.. list-table::
   :header-rows: 1

   * - corner
     - code 0
     - code 127
     - range
     - largest step
   * - tt
     - 190.5 kOhm (0.762)
     - 331.6 kOhm (1.326)
     - 27.03%
     - 0.580%
   * - ss, res high
     - 216.9 kOhm
     - 376.1 kOhm
     - 26.83%
     - 0.569%
   * - ff, res low
     - 163.0 kOhm
     - 284.3 kOhm
     - 27.13%
     - 0.585%

The device current shortens the code step by about 3%, and the shortening does
not depend on the code while the device stays saturated, so R stays linear.
Code 127 gives 1.326 of nominal at tt against 1.318 that the fast corner needs.
Each unit switch reads 131 Ohm at ff and 125 C (r = 16 Ohm, 0.014 R_lsb). Its
off current at 125 C is 98 pA with 30 mV across it, most of it drain junction
leakage to the body, so 127 units give 12.4 nA. That is above the 2 nA budget
and is not yet split into bypass and junction current.

Whole circuit
-------------

``benches/ramp_load.py`` closes the loop with the OTA, the follower and the
mirror, and reads the copy into a ramp held at 0.3 V. At tt, code 53 and
tap 20 (schematic, ``python3 benches/ramp_load.py --code 53 --tap 20``) r_top
sits at 500.0 mV, the cell reads 251.44, 249.22 and 245.26 kOhm at -40, 27
and 125 C, and the copy is 1.9911, 2.0094 and 2.0434 uA, that is -0.91% and
+1.69% from 27 C. The -40 C copy lies 0.25% above the straight line, as the
tap table gives. The older paragraphs below describe the first cut.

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
