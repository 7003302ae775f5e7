OTA gain at the fast corner
===========================

The OTA holds the top of the composite resistor at V1 (``cells/ota.sch``).
``signoff sim signoff/festrimclock.toml ota`` (schematic) gives a loop phase
margin of 69.2 degrees at tt (84.5 dB of loop gain, 1.81 MHz crossing), 74.6
at ss and 63.8 at ff, all above the limit.

At ff the loop gain falls to about 62 dB. The cause is the input pair near
triode: the NMOS mirror under it needs 0.70 V of Vgs, which leaves the pair
little drain-source voltage at the common-mode level of V1. The gain still
holds the resistor top within a fraction of a mV of V1, so the trim is not
affected; a lower-Vgs mirror (lvt, or a wider device) is the fix when the
OTA is polished.
