Wake-up: counted start-up edges and the core start-up race
==========================================================

Counted start-up edges (fixed)
------------------------------

When enable rises, both comparators pulse at once while the bias and the
ramps settle, and clock_raw can glitch up to about 120 ns after enable. In
the first wake-up runs the qualifier came out of clear at once and counted
those glitches as clock cycles, so clock_ready could rise one cycle early.

power_good now rises about 330 ns after the supply detector sees the
qualifier supply (``cells/power_switch.sch``: 200 kOhm into about 3 pF of
gate), which is past the start-up glitches and still before the first
regular clock_raw edge at the fast corner (about 0.5 us after enable). The
qualifier is held in clear until then. The wakeup bench counts short
clock_raw phases that the qualifier sees while out of clear, and finds none
at tt, ss and ff (schematic).

Core start-up race (open)
-------------------------

Both comparators can fire together when the core starts, which drives the SR
latch into its forbidden state; which side wins decides whether the first
regular phase starts on ramp A or ramp B. Two wake-ups in one transient can
therefore differ by about half a period: the first run of the wakeup bench
gives clock_ready after 2.75 us or 3.34 us at tt depending on the history.
The qualifier hides this from clock_out, and ready_us stays inside its
limit, but the core should start in a known state: a start-up reset that
holds the latch set until the bias is up is the planned fix. It is on the
pending list.

Bench structure
---------------

The wakeup bench (``festrimclock/wakeup.py``) runs one long first wake-up
and then branches from it. Every branch repeats the first run's deck up to
its own enable fall, which is placed from the first run's clock_raw edges:
a fall in a high phase, a fall in a low phase, two 100 ns lows with
clock_ready high (one in each phase) followed by a final fall, a fall
mid-count with a re-enable 700 ns later, and six falls from 3 ns
before to 2 ns after one clock_raw rise, simulated with 0.1 ns steps around
that edge. The cases are split into separate transients because of the
start-up race above: a second wake-up inside the same transient can be half
a period off, so a fall placed from the first wake-up's edges would land
in the wrong phase.
