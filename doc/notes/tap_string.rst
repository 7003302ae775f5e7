Tap string top switch
=====================

The tap string divides vref (1.2 V) down to V1 through a top pfet switch,
and a 32-way selector picks the gate tap (``cells/tap_string.py``, which
writes ``cells/tap_string.sch``). With a regular pfet_01v8 at the top, the slow
corner gave V1 = 0.385 V in place of about 0.5 V: the switch's threshold at
ss took a large share of the divided voltage, so the OTA loop worked at a
low common mode and lost margin.

The top switch is now a pfet_01v8_lvt. With it the ota bench at ss gives
74.6 degrees of phase margin (schematic).
