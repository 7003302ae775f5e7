Comparator: delay and ramp loading
==================================

The comparator is a pfet_01v8_lvt pair (W 30, L 3.3) on an 8 uA tail, an
NMOS mirror (W 4, L 4), a clamped first node, an lvt NMOS gain stage and an
inverter (``cells/comparator.sch``). Two faults of this first cut stay
open.

Delay
-----

``signoff sim signoff/festrimclock.toml comparator --corner tt`` (schematic)
gives 19.6 ns from the crossing at 1 V/us to the latch toggle, against the
limit of 10 ns. The same bench gave about 19 ns at ss and 12 ns at ff in the
first-cut runs. The offset sigma of 30 fixed-seed samples is 1.98 mV at tt,
just inside 2 mV.

The delay is slew-limited at the first node. Its load is the wide cascode
drain, the mirror output and the gain-stage gate, charged by a few uA of the
tail that has only just been steered. Three changes were tried, none kept:

1. A smaller pair (W 10, L 10), to unload the first node: the delay rose to
   about 40 ns, since the pair's transconductance fell with W/L.
2. A regenerative pfet latch on the first node: it failed at the ff corner,
   and was taken out.
3. A stronger first-node clamp, to hold the node nearer the trip point: the
   gain left below the clamp was too small.

We take the cause to be the tail current against the node capacitance
(this is an estimate from the node list, not a measured split), so the next
attempt is a larger tail with a current budget taken from the supply
margin (57.9 uA active at tt, supply bench, schematic, against 100 uA), or a pre-amplifier that
drives a small latch. Until then comparator_delay is pending with its
figure.

Ramp loading and the drift
--------------------------

The comparator on each ramp is part of the ramp capacitance, and that part
changes with temperature. While the ramp is low the ramp-side input device
carries the whole tail, and its drain sits on the mirror diode near 0.8 V
(op point at tt, 27 C, ramp 0.1 V: tail 0.92 V, mirror 0.81 V with a
cascode in place). The device is then deep in triode and loads the ramp
with most of its gate area. Hot, its threshold falls and the tail node
falls with it while the mirror diode stays, so the device stays in triode
over more of the ramp.

We summed the input capacitance of one comparator in 50 mV steps from 0 to
0.5 V (AC at 100 kHz on the schematic, tt) to get the charge that it draws
from the ramp: 81, 152 and 246 fC at -40, 27 and 125 C. The ramp holds
about 0.88 pC at V1, so the 94 fC between 27 and 125 C is about 10% of the
period, which is the -8.4% that the trim bench finds hot (see the
temperature compensation note).

One fix was tried. An lvt mirror pulls the drain lower and keeps the input
device nearer saturation: W 8, L 2 gave 46 fC at 27 C and 58 fC between 27
and 125 C, W 16, L 1 gave 37 fC apart, and W 32, L 0.5 gave 26 fC, about 3%
of the period. The comparator bench at tt with W 32, L 0.5 then gave a
systematic offset of 6.4 mV and a delay of 27 ns, and 2 of 30 mismatch
samples did not trip in the slow-ramp window, because the gain stage trips
about 0.3 V above its clamp and no longer sits at the mirror's level.

A second try kept the W 32, L 0.5 lvt mirror and sized the gain device to half its W/L (lvt, W 16, L 0.5), so that the gain stage
trips with 2 uA at the mirror's level: the systematic offset fell to
0.45 mV at tt, but the delay rose to 24.5 ns and the offset sigma to
4.8 mV (30 samples), since the short mirror's larger transconductance
refers its mismatch to the input. The mirror was left as it was. The fix
goes with the delay work above. drift stays pending with the figures of
the trim bench in ``signoff run`` (schematic): -12.3% at tt, -12.9% at ss
and +11.4% at ff.

Offset at the fast corner
-------------------------

At ff the comparator bench gives no figure. In its delay run the latch
input rises 7 ns before ramp A crosses V1 at 1 V/us, so the comparator
trips at least 7 mV below V1, and the slow-ramp run, which starts 15 mV
below V1, finds the output already high. The likely cause is the same
mismatch of levels: the gain stage trips well below the mirror level,
where the mirror output device is near triode and sinks less than the
mirror current, and at ff that moves the trip further from balance. A
systematic offset only shifts the frequency, which the trim takes out, but
comparator_delay and the offset at ff stay pending until the gain stage is
matched to the mirror.
