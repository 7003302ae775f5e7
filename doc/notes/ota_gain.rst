OTA loop margin and gain
========================

The OTA holds the top of the composite resistor at V1 (``cells/ota.sch``).
It is a two-stage Miller amplifier with an lvt PMOS pair, and the loop closes
through the NMOS follower of the ramp cell onto the resistor.

Phase margin
------------

The first cut gave 63.8 degrees at ff, close to the 60-degree limit, and
extraction adds capacitance at the follower's source. We raised the nulling
resistor from about 20 kOhm to about 49 kOhm (res_high_po of w 0.69 in three
segments of l 35), which moves the compensation zero into the left
half-plane near 4 MHz and lifts the phase at the 2 MHz crossing.
``signoff sim signoff/festrimclock.toml ota --corner tt,slow,fast`` on the
schematic of every block gave:

======  ===========  ============  ===================
corner  loop gain    unity gain    phase margin
======  ===========  ============  ===================
tt      84.5 dB      2.13 MHz      79.2 deg
slow    84.7 dB      1.78 MHz      86.7 deg
fast    61.6 dB      2.21 MHz      70.8 deg
======  ===========  ============  ===================

The drawn OTA has its own configuration, ``signoff/ota.toml``, whose bench
(``benches/ota_alone.sp``) closes the loop through a follower, a mirror diode
and 250 kOhm of res_high_po, with V1 behind the string's 19 kOhm. On the
extracted layout it gives 81.8, 92.6 and 72.1 degrees at tt, slow and fast.

Gain at the fast corner
-----------------------

At ff the loop gain falls to about 62 dB, because the NMOS mirror under the
input pair needs about 0.70 V of Vgs and leaves the pair little drain-source
voltage at the common-mode level of V1. The gain still holds the resistor
top within a fraction of a mV of V1, so the trim is not affected.
