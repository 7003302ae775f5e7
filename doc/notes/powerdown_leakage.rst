Power-down current at the fast corner
=====================================

The supply bench gives 6.84 nA with enable low at tt, and 8747 nA at ff
and 125 C (``signoff run``, schematic), against 1000 nA. The qualifier is
not in this figure: the bench drives the core's logic ports from a stand-in,
so the qualifier's gate-level leakage behind its header is still to be
added.

We split the ff, 125 C figure by giving each block of the core its own
0 V source on vdd, in a copy of the bench's deck (2 us average after the
core has stopped):

===================  =========
block                off (nA)
===================  =========
clock_driver         5967
power_switch         1966
comparator (each)    393
ota                  66
latch                16
ramp                 11
bias                 3.0
tap_string           0.2
composite_resistor   0.2
===================  =========

The clock driver dominates. With clock_out held low its 32 um output pfet
and the other off devices of the taper (2 um pfet, 4 um nfet) leak about
150 nA per um of width at ff and 125 C. The fixes are hvt devices where the
edge rate allows (the output pfet, the first-stage pfet) and a longer or
stacked off device, then the same treatment for the enable gate and the
supply detector in the power switch. powerdown_current stays pending with
8747 nA until then.
