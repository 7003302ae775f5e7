Ramp follower headroom at the slow corner
=========================================

The ramp cell copies the resistor current through a follower and a pfet
mirror (``cells/ramp.sch``). At the slow corner and 1.62 V the follower
has only 0.105 V of Vds and works in triode. Its headroom is the supply less
the mirror's Vsg, less about 0.2 V for the copy and the 0.5 V of V1 at the
resistor top, and ss puts the mirror Vsg at its largest.

The loop still closes around the follower, since the OTA drives its gate,
so the copy stays accurate in the first-cut runs. The margin is thin, and a
later cut should either lower the follower's saturation voltage (a wider
device) or move V1 down.
