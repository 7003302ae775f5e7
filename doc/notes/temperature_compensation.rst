Temperature compensation of the composite resistor
==================================================

The ramp current is V1 / R, where R is the trim array of res_high_po in series
with an nfet_01v8 at its grounded end, shunted by res_high_po. The poly rises
about 6% from 27 to 125 C. The device is biased in weak inversion near 0.6 V of
gate and about 0.3 V of drain, where its current rises steeply with
temperature. When cold it carries little and the shunt sets the lower part of
R. When hot it takes over from the shunt. The gate tap sets how much it takes,
so the tap moves the 125 C offset of the current over several percent.

The trim aims the 125 C offset of the current at about +1.5%, which cancels
the rest of the loop (the comparator charge, t_d and the threshold make the
frequency fall by about 1.5% at 125 C). A higher tap raises the 125 C offset on
the design branch, as ``BRANCH_SLOPE = +1`` in ``festrimclock/trim.py``
expects.

Point
-----

Every resistor is res_high_po of w 1.41, the generator's width, so the layout
draws exactly the schematic's devices. Bits 0 to 2 are 8, 4 and 2 units in
parallel, bit 3 is one unit and bits 4 to 6 are 2, 4 and 8 units in series.
Each unit has its own switch, so the switch resistance of a bit scales with
its weight.

.. list-table::
   :header-rows: 1

   * - part
     - value
   * - device
     - nfet_01v8, W 1, L 4, about 0.3 V of drain at the nominal code
   * - shunt
     - 181 kOhm in 8 segments of l 97.2
   * - unit resistor
     - 10150 Ohm (l 43.08), R_lsb 1269 Ohm
   * - fixed units
     - 2.25 (two in series, then four in parallel)
   * - order from r_top
     - fixed units, bit 6, 5, 4, 3, 2, 1, 0, device and shunt
   * - unit switch
     - nfet_01v8 W 4, L 0.15
   * - switch drive
     - static inverters, nfet_01v8 and pfet_01v8 of W 1, L 1
   * - tap window
     - (54 + k) x 1.2/144 V, 0.450 to 0.708 V, one string unit a tap

The head element of the kit's model is 345.8 Ohm um / (w + 0.156 um), which
is 220.8 Ohm at w 1.41, and every length is computed from it.

Method
------

The device was chosen from I-V tables of thirteen nfet_01v8 sizes (W 0.5 to 4,
L 2 to 20) at -40, 27 and 125 C. A solver placed each size behind 0.5 V with a
shunt of 80 to 320 kOhm, set the series poly for 250 kOhm at 27 C, and read the
125 C offset and the -40 C departure from the straight line through the 27 and
125 C values. Only the rising branch of the 125 C offset (below its maximum)
is useful, because the falling branch, where the device is in strong
inversion, bows by 2% to 20%.

``benches/composite_taps.py`` holds 0.5 V across r_top at 17 codes (every
eighth and 127, interpolated between) and sweeps vgate over the 32 taps at
-40, 27 and 125 C, at tt, ss with res high and ff with res low. At each tap it
takes the code nearest 250 kOhm at 27 C. Because it interpolates, it can't see
the steps between single codes. Those are read by
``benches/composite_resistor.sp``, which steps all 128 codes with vgate at
0.6 V.

.. code-block:: sh

   python3 benches/composite_taps.py --folder build/work/taps
   signoff run signoff/composite_resistor.toml -j 2

Results
-------

The tables below come from the schematic (``python3 benches/composite_taps.py --folder build/work/taps``). A star marks
the design branch. The departure is the -40 C offset less the straight line
through the 27 and 125 C values.

.. list-table::
   :header-rows: 1

   * - corner
     - design branch, 125 C
     - target +1.5% at tap
     - -40 C from line there
   * - tt
     - -4.92 to +3.47% (taps 0 to 28)
     - 20.34
     - +0.08%
   * - ss, res high
     - -5.19 to +4.16% (taps 0 to 31)
     - 21.71
     - +0.30%
   * - ff, res low
     - -4.67 to +2.43% (taps 0 to 25)
     - 19.82
     - -0.31%

One tap moves the 125 C offset by 0.36% to 0.47% near the target and the
-40 C departure by at most 0.20%. At the code for 200 kOhm at tt (code 4) the
departure at the target is +0.09% (tt), +0.31% (ss) and -0.24% (ff), and at
code 110 it is 0.00%, +0.21% and -0.39%.

Tap response, tt (1.8 V)
~~~~~~~~~~~~~~~~~~~~~~~~

=====  =========  ====  =========  =========  =============
tap    vgate (V)  code  -40 C (%)  125 C (%)  from line (%)
=====  =========  ====  =========  =========  =============
0*     0.4500     34    +2.92      -4.92      -0.44
1*     0.4583     34    +2.89      -4.80      -0.39
2*     0.4667     34    +2.85      -4.66      -0.33
3*     0.4750     34    +2.81      -4.50      -0.27
4*     0.4833     34    +2.76      -4.32      -0.20
5*     0.4917     34    +2.69      -4.12      -0.13
6*     0.5000     34    +2.62      -3.90      -0.05
7*     0.5083     35    +2.52      -3.65      +0.03
8*     0.5167     35    +2.42      -3.38      +0.11
9*     0.5250     35    +2.30      -3.08      +0.19
10*    0.5333     36    +2.15      -2.76      +0.26
11*    0.5417     36    +1.98      -2.41      +0.33
12*    0.5500     37    +1.79      -2.04      +0.39
13*    0.5583     37    +1.57      -1.65      +0.44
14*    0.5667     38    +1.32      -1.24      +0.47
15*    0.5750     39    +1.03      -0.81      +0.48
16*    0.5833     40    +0.72      -0.38      +0.47
17*    0.5917     41    +0.38      +0.06      +0.43
18*    0.6000     43    +0.01      +0.51      +0.36
19*    0.6083     44    -0.38      +0.94      +0.26
20*    0.6167     46    -0.80      +1.36      +0.13
21*    0.6250     48    -1.23      +1.77      -0.02
22*    0.6333     50    -1.66      +2.14      -0.20
23*    0.6417     53    -2.09      +2.49      -0.39
24*    0.6500     56    -2.52      +2.79      -0.61
25*    0.6583     59    -2.94      +3.05      -0.85
26*    0.6667     62    -3.33      +3.26      -1.10
27*    0.6750     66    -3.69      +3.41      -1.36
28*    0.6833     70    -4.01      +3.47      -1.63
29     0.6917     74    -4.28      +3.44      -1.93
30     0.7000     78    -4.50      +3.28      -2.26
31     0.7083     83    -4.67      +2.94      -2.66
=====  =========  ====  =========  =========  =============
tap    vgate (V)  code  -40 C (%)  125 C (%)  from line (%)
=====  =========  ====  =========  =========  =============
0*     0.4500     35    +2.92      -4.92      -0.44
1*     0.4583     35    +2.89      -4.80      -0.39
2*     0.4667     35    +2.85      -4.66      -0.33
3*     0.4750     35    +2.81      -4.50      -0.27
4*     0.4833     36    +2.75      -4.32      -0.20
5*     0.4917     36    +2.69      -4.12      -0.13
6*     0.5000     36    +2.61      -3.90      -0.05
7*     0.5083     36    +2.52      -3.65      +0.03
8*     0.5167     36    +2.42      -3.38      +0.11
9*     0.5250     37    +2.29      -3.08      +0.19
10*    0.5333     37    +2.15      -2.76      +0.26
11*    0.5417     38    +1.98      -2.41      +0.33
12*    0.5500     38    +1.79      -2.04      +0.39
13*    0.5583     39    +1.56      -1.65      +0.44
14*    0.5667     40    +1.31      -1.23      +0.47
15*    0.5750     41    +1.03      -0.81      +0.48
16*    0.5833     42    +0.72      -0.37      +0.46
17*    0.5917     43    +0.38      +0.07      +0.42
18*    0.6000     44    +0.01      +0.51      +0.36
19*    0.6083     46    -0.39      +0.95      +0.26
20*    0.6167     48    -0.80      +1.37      +0.13
21*    0.6250     50    -1.23      +1.77      -0.02
22*    0.6333     52    -1.66      +2.15      -0.20
23*    0.6417     55    -2.10      +2.49      -0.39
24*    0.6500     58    -2.53      +2.80      -0.62
25*    0.6583     61    -2.94      +3.06      -0.85
26*    0.6667     65    -3.34      +3.27      -1.10
27*    0.6750     68    -3.69      +3.41      -1.36
28*    0.6833     72    -4.01      +3.48      -1.63
29     0.6917     77    -4.28      +3.44      -1.93
30     0.7000     81    -4.51      +3.28      -2.26
31     0.7083     86    -4.67      +2.95      -2.66
=====  =========  ====  =========  =========  =============

Tap response, ss, res high (1.62 V)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=====  =========  ====  =========  =========  =============
tap    vgate (V)  code  -40 C (%)  125 C (%)  from line (%)
=====  =========  ====  =========  =========  =============
0*     0.4500     9     +3.07      -5.19      -0.48
1*     0.4583     9     +3.04      -5.09      -0.43
2*     0.4667     9     +3.02      -4.97      -0.38
3*     0.4750     9     +2.98      -4.85      -0.33
4*     0.4833     9     +2.94      -4.70      -0.27
5*     0.4917     9     +2.90      -4.54      -0.20
6*     0.5000     9     +2.84      -4.35      -0.13
7*     0.5083     10    +2.77      -4.14      -0.06
8*     0.5167     10    +2.70      -3.91      +0.02
9*     0.5250     10    +2.60      -3.66      +0.10
10*    0.5333     10    +2.50      -3.38      +0.19
11*    0.5417     11    +2.37      -3.06      +0.27
12*    0.5500     11    +2.22      -2.73      +0.35
13*    0.5583     11    +2.05      -2.37      +0.43
14*    0.5667     12    +1.85      -1.98      +0.49
15*    0.5750     12    +1.62      -1.57      +0.55
16*    0.5833     13    +1.36      -1.14      +0.58
17*    0.5917     14    +1.07      -0.69      +0.60
18*    0.6000     15    +0.74      -0.22      +0.59
19*    0.6083     16    +0.39      +0.24      +0.55
20*    0.6167     17    +0.00      +0.71      +0.49
21*    0.6250     19    -0.41      +1.18      +0.39
22*    0.6333     21    -0.85      +1.63      +0.27
23*    0.6417     22    -1.30      +2.06      +0.12
24*    0.6500     25    -1.76      +2.47      -0.06
25*    0.6583     27    -2.21      +2.85      -0.27
26*    0.6667     30    -2.67      +3.19      -0.48
27*    0.6750     33    -3.11      +3.49      -0.72
28*    0.6833     36    -3.52      +3.75      -0.96
29*    0.6917     39    -3.90      +3.95      -1.20
30*    0.7000     43    -4.25      +4.09      -1.45
31*    0.7083     47    -4.55      +4.16      -1.71
=====  =========  ====  =========  =========  =============
tap    vgate (V)  code  -40 C (%)  125 C (%)  from line (%)
=====  =========  ====  =========  =========  =============
0*     0.4500     10    +3.06      -5.18      -0.48
1*     0.4583     10    +3.04      -5.08      -0.44
2*     0.4667     10    +3.01      -4.97      -0.39
3*     0.4750     10    +2.98      -4.84      -0.33
4*     0.4833     10    +2.94      -4.70      -0.27
5*     0.4917     10    +2.89      -4.53      -0.20
6*     0.5000     10    +2.84      -4.35      -0.13
7*     0.5083     10    +2.77      -4.14      -0.06
8*     0.5167     11    +2.69      -3.91      +0.02
9*     0.5250     11    +2.60      -3.65      +0.10
10*    0.5333     11    +2.49      -3.37      +0.19
11*    0.5417     11    +2.37      -3.06      +0.27
12*    0.5500     12    +2.21      -2.73      +0.35
13*    0.5583     12    +2.04      -2.36      +0.43
14*    0.5667     13    +1.84      -1.97      +0.49
15*    0.5750     13    +1.61      -1.57      +0.54
16*    0.5833     14    +1.35      -1.13      +0.58
17*    0.5917     15    +1.06      -0.68      +0.60
18*    0.6000     16    +0.74      -0.22      +0.59
19*    0.6083     17    +0.38      +0.25      +0.55
20*    0.6167     18    -0.00      +0.72      +0.49
21*    0.6250     20    -0.42      +1.18      +0.39
22*    0.6333     22    -0.85      +1.63      +0.27
23*    0.6417     24    -1.30      +2.07      +0.11
24*    0.6500     26    -1.76      +2.48      -0.07
25*    0.6583     28    -2.22      +2.85      -0.27
26*    0.6667     31    -2.67      +3.20      -0.48
27*    0.6750     34    -3.11      +3.50      -0.72
28*    0.6833     37    -3.52      +3.75      -0.96
29*    0.6917     41    -3.91      +3.95      -1.20
30*    0.7000     44    -4.25      +4.10      -1.45
31*    0.7083     49    -4.56      +4.17      -1.71
=====  =========  ====  =========  =========  =============

Tap response, ff, res low (1.98 V)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=====  =========  ====  =========  =========  =============
tap    vgate (V)  code  -40 C (%)  125 C (%)  from line (%)
=====  =========  ====  =========  =========  =============
0*     0.4500     67    +2.81      -4.67      -0.38
1*     0.4583     67    +2.77      -4.52      -0.32
2*     0.4667     67    +2.72      -4.36      -0.26
3*     0.4750     68    +2.66      -4.17      -0.19
4*     0.4833     68    +2.58      -3.96      -0.12
5*     0.4917     68    +2.50      -3.73      -0.05
6*     0.5000     68    +2.40      -3.48      +0.02
7*     0.5083     69    +2.28      -3.20      +0.09
8*     0.5167     69    +2.15      -2.90      +0.16
9*     0.5250     70    +1.99      -2.58      +0.22
10*    0.5333     70    +1.81      -2.24      +0.28
11*    0.5417     71    +1.60      -1.87      +0.32
12*    0.5500     72    +1.36      -1.49      +0.34
13*    0.5583     73    +1.10      -1.10      +0.34
14*    0.5667     74    +0.81      -0.70      +0.32
15*    0.5750     75    +0.49      -0.30      +0.28
16*    0.5833     77    +0.14      +0.10      +0.21
17*    0.5917     79    -0.23      +0.50      +0.11
18*    0.6000     81    -0.61      +0.87      -0.02
19*    0.6083     83    -1.01      +1.23      -0.17
20*    0.6167     85    -1.41      +1.56      -0.34
21*    0.6250     88    -1.81      +1.85      -0.54
22*    0.6333     91    -2.20      +2.10      -0.77
23*    0.6417     94    -2.58      +2.29      -1.02
24*    0.6500     98    -2.93      +2.40      -1.29
25*    0.6583     101   -3.25      +2.43      -1.59
26     0.6667     106   -3.53      +2.32      -1.95
27     0.6750     110   -3.76      +2.07      -2.35
28     0.6833     114   -3.94      +1.68      -2.79
29     0.6917     119   -4.03      +1.09      -3.29
30     0.7000     124   -4.03      +0.37      -3.78
31     0.7083     127   -3.93      -0.35      -4.17
=====  =========  ====  =========  =========  =============
tap    vgate (V)  code  -40 C (%)  125 C (%)  from line (%)
=====  =========  ====  =========  =========  =============
0*     0.4500     70    +2.80      -4.67      -0.39
1*     0.4583     70    +2.76      -4.52      -0.33
2*     0.4667     70    +2.71      -4.35      -0.26
3*     0.4750     70    +2.65      -4.16      -0.20
4*     0.4833     70    +2.58      -3.96      -0.12
5*     0.4917     71    +2.49      -3.72      -0.05
6*     0.5000     71    +2.39      -3.47      +0.02
7*     0.5083     71    +2.28      -3.20      +0.09
8*     0.5167     72    +2.14      -2.89      +0.16
9*     0.5250     72    +1.98      -2.57      +0.22
10*    0.5333     73    +1.80      -2.23      +0.28
11*    0.5417     74    +1.59      -1.87      +0.32
12*    0.5500     74    +1.36      -1.49      +0.34
13*    0.5583     75    +1.09      -1.10      +0.34
14*    0.5667     77    +0.80      -0.70      +0.32
15*    0.5750     78    +0.48      -0.29      +0.28
16*    0.5833     80    +0.13      +0.11      +0.21
17*    0.5917     81    -0.23      +0.50      +0.11
18*    0.6000     83    -0.62      +0.88      -0.02
19*    0.6083     86    -1.02      +1.24      -0.17
20*    0.6167     88    -1.42      +1.57      -0.35
21*    0.6250     91    -1.82      +1.86      -0.55
22*    0.6333     94    -2.21      +2.11      -0.77
23*    0.6417     97    -2.59      +2.30      -1.02
24*    0.6500     101   -2.94      +2.41      -1.29
25*    0.6583     105   -3.26      +2.43      -1.60
26     0.6667     109   -3.54      +2.33      -1.94
27     0.6750     114   -3.77      +2.08      -2.35
28     0.6833     118   -3.94      +1.68      -2.79
29     0.6917     123   -4.04      +1.10      -3.29
30     0.7000     127   -4.05      +0.43      -3.76
31     0.7083     127   -3.99      -0.15      -4.09
=====  =========  ====  =========  =========  =============

Trim range at the target tap, 27 C (schematic, interpolated every eighth
code):

.. list-table::
   :header-rows: 1

   * - corner
     - code 0
     - code 127
     - range
     - largest step
   * - tt
     - 196.2 kOhm (0.785)
     - 344.7 kOhm (1.379)
     - 27.44%
     - 0.596%
   * - ss, res high
     - 223.2 kOhm
     - 388.7 kOhm
     - 27.05%
     - 0.586%
   * - ff, res low
     - 165.5 kOhm
     - 291.7 kOhm
     - 27.61%
     - 0.600%

The unit was raised from 9870 to 10150 Ohm after the first whole-circuit
trims, so that the step at code 0 sits just under 0.6% and the range ratio
reaches 1.76, because the slow and fast corners lie a factor of 1.68 apart in
frequency at one code and the fixed part of the period takes some of the
ratio. The unit switch reads 276 Ohm at ff and 125 C with its source at
0.45 V, so r = 0.028 R_lsb. Its off drain current at 125 C is 45 pA with
30 mV across it, so the 29 switches give 1.31 nA at code 127, inside the 2 nA
budget. The bench reads the drain terminal only, so the source junction's
share is not counted. An earlier figure of 12.4 nA counted 127 switches of W 9
where the array has 29.

Layout
------

``layout/composite_resistor.tcl`` draws one row of devices above a channel of
metal3 tracks, one track a net: the seven drivers, the device, the trim array
and the shunt. The array is a single row of abutting units that share their
guard rings, each with its switch below it. The units of every bit are placed
mirror-symmetric about bit 3 at the centre, in the order 6 0 5 1 6 0 4 2 6 0 5
1 6 0 from the centre outwards. The six fixed units sit three at each end, and a
dummy unit with a dummy switch, both tied to vss, closes each end of the row,
so every trim unit has unit neighbours on both sides. The shunt segments are
straight and joined in series by metal1 at alternate ends.

The trim rows are judged on the extracted netlist with r_top held at 0.5 V by
an ideal source and vgate at 0.6 V through 1 kOhm
(``signoff run signoff/composite_resistor.toml``, zero DRC errors, LVS
match with 87 devices):

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - slow
     - fast
   * - trim_range
     - at least 25%
     - 27.42%
     - 27.15%
     - 27.49%
   * - trim_step
     - at most 0.6%
     - 0.596%
     - 0.590%
     - 0.595%
   * - trim_monotonic
     - at least 0
     - 0.293%
     - 0.111%
     - 0.344%

The largest step is code 0 to 1 at every corner. The smallest is the 63 to 64
carry, shortened on purpose (see the attempts). Mismatch was not simulated.
At 2.06% / sqrt(w l) a unit has a sigma of 0.27%, so the carry, which sets
bit 6 against bits 0 to 5, has a sigma of about 117 Ohm at the slow corner.
Its 0.11% there is about 330 Ohm, near 2.7 sigma, so a few parts in a thousand
may show a reversal at that carry.

.. image:: ../plots/layout_composite_resistor.png

Whole circuit
-------------

``benches/ramp_load.py`` closes the loop with the OTA, the follower and the
mirror, and reads the copy into a ramp held at 0.3 V. At tt, code 48 and
tap 20 (schematic, ``python3 benches/ramp_load.py --code 48 --tap 20``) r_top
sits at 500.0 mV, the cell reads 252.15, 250.12 and 246.75 kOhm at -40, 27
and 125 C, and the copy is 1.9855, 2.0021 and 2.0312 uA, that is -0.83% and
+1.45% from 27 C. The -40 C copy lies 0.16% above the straight line, as the
tap table gives.

Supply
------

The trimmed oscillator moves about -0.9% and +0.6% from 1.8 V at 1.62 and
1.98 V at the slow corner (trim bench, schematic), against the plan's 0.3%
for the supply. We read the loop alone to find the block: tap string, bias,
OTA, composite resistor and ramp cell at ss, res high, -40 C, code 8, with
ramp A held at 0.25 V (an own deck under build/, schematic). The copy into
the ramp is 2.0716, 2.0866 and 2.0934 uA at 1.62, 1.8 and 1.98 V, that is
-0.72% and +0.33%, while r_top stays within 0.3 mV of V1. Cascodes of L 2 and
L 3 in the mirror left the figures unchanged (-0.71%, +0.32%). The cause is
the unit switches: at a low code nearly every switch is on, and their gates
are driven from vdd, so their share of R falls as the supply rises. The
drift still meets its limit at every corner, so the switches stay as they
are. Driving their gates from a rail that does not follow vdd, or lvt
switches with a larger overdrive, would take this out.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - point
     - result
     - cause and fix
   * - W 4, L 2 device, 50 kOhm shunt, 80 mV on the device
     - 125 C offset peaks at -0.45% inside the tap window
     - can't cancel the rest of the loop; moved to weak inversion
   * - W 2, L 4, 160 kOhm shunt in 107 segments, 4 fixed units
     - -2.99 to +10.8% (tt), -40 C departure +1.68% at the target
     - the solver had counted on the head TC to cancel the bow, but in the
       kit models a short segment tracks the body, so the heads bought nothing
   * - W 1, L 4, 190 kOhm shunt, 1 fixed unit (w 1)
     - departure +0.41 / +0.57 / +0.11% (tt / ss / ff)
     - missed at ss by 0.07%; the shunt was lowered
   * - W 1, L 4, 181 kOhm shunt, 2 fixed units, w 1 units, W 9 switches
     - departure +0.25 / +0.43 / -0.09%, code 127 at 1.326
     - w 1 can't be drawn, and code 127 left the fast corner too little margin
   * - w 1.41, unit 9480 Ohm, 2.5 fixed units, W 3 switches
     - code 0 0.786, code 127 1.329 of 250 kOhm (tt)
     - the larger switch resistance at code 0 took 5 kOhm off the span; the
       unit was raised to 9870 Ohm and the fixed part set to 2.25 units
   * - as above with unit 9870 Ohm, 2.25 fixed units, bit 6 at the bottom
     - code 127 at 1.347, but the code-by-code bench read steps of 0.61% (tt)
       and 0.85% (slow) at the 63 to 64 carry
     - the switches of the upper bits sit near 0.45 V of source and have more
       Ron than those of bit 6 near 0.3 V, which lengthens the carry. W 5, 6,
       7 and 8 read 0.68, 0.63, 0.61 and 0.585% at slow, and W 8 leaks 2.5 nA.
       Bit 6 was moved to the top, where the same mismatch shortens the carry,
       and W 4 kept (chosen point)

The older whole-circuit runs found the frequency 8.4% low at 125 C with the
current itself flat. The cause was the comparator input device, which loaded
the ramp with its gate-drain capacitance while in triode (0.507 pF at 0.1 V
and 27 C). The fix is in the comparator note, and the same bench now reads
0.007 to 0.19 pF over the ramp.
