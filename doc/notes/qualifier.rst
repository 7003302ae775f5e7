Wake-up qualifier: logic bench, reset test and flow
===================================================

The wake-up qualifier (``rtl/wakeup_qualifier.sv``) holds two count bits,
clock_ready and gate_open. clock_ready rises on the third rising edge of
clock_raw after the clear is released, and gate_open follows it on the next
falling edge. Enable low clears the count and clock_ready at once. gate_open
changes only on a falling edge, or is cleared by power_good, so the core
stays on through gate_open until the phase in progress has ended. Two
command benches judge it, ``qualifier`` and ``flow``, both with no corners.

Logic bench
-----------

``festrimclock/qualifier.py`` compiles ``benches/qualifier_tb.sv`` with the
RTL and the real-number model (``model/festrimclock_model.sv``) in Icarus
and runs it in ``$SIGNOFF_DIR``. The model's run input is core_on = enable
or gate_open, as in the macro, and its clock_raw clocks the qualifier. A
small supply detector raises power_good 500 ns after core_on and drops it
200 ns after core_on falls, so a short enable pulse keeps the supply. A
supply fault pulls power_good low at once.

These monitors run for the whole bench:

- every clock_out edge is a clock_raw edge of the same direction, and every
  output phase is at least 99% of a half period, unless power_good has cut
  it;
- gate_open changes only on a falling edge of clock_raw, or closes with
  power_good low;
- clock_ready rises on exactly the third counted rising edge, and falls
  only with enable or power_good low;
- clock_ready is low 10 ps after enable falls;
- every clock_raw high phase is whole, the last one too, and clock_raw
  never rises with the core off;
- clock_ready and gate_open agree with a reference that counts edges.

The sequence below runs at three operating points of the model: codes 64
and 16 at 27 C and 1.8 V, codes 0 and 0 at -40 C and 1.62 V, and codes 127
and 31 at 125 C and 1.98 V.

======================================  ==============================================
case                                    what is checked besides the monitors
======================================  ==============================================
enable low at 0.02, 0.25, 0.49, 0.51,   core held on and the gate closed on the first
0.75 and 0.98 of a period after a       falling edge after enable fell, clock_raw
rising edge                             stopped and power_good low afterwards
100 ns enable low in the high phase     count restarted, ready and gate back
100 ns enable low in the low phase      count restarted, ready and gate back
100 ns enable low mid-count             full count after the release
re-enable mid-count                     core off at once before clock_ready, supply
                                        decayed, full count on the next wake-up
supply collapse in the high phase       outputs cleared at once, full count after
                                        power_good returns
supply collapse in the low phase        as above
supply collapse while the last phase    core released by power_good, no restart with
ends                                    enable low
======================================  ==============================================

The bench also checks its own totals: 10 wake-ups and 10 shut-downs at each
point, 2 pulses cut by power_good at each point, and at least 60 output
pulses in all. It prints ``failures = N``, and the runner refuses a
log whose FAIL lines do not add up to that count.

Reset test
----------

``benches/qualifier_reset_tb.sv`` starts with every input unknown, clears
with power_good and then checks clock_ready and gate_open after every change.
Before each of twelve further clears every register is forced unknown with
the clear released, and the clear then comes with enable low, high or
unknown and with clock_raw low, high, unknown or running. After each clear
the qualifier wakes up and shuts down once with known inputs. The test
prints ``unknown_outputs = N``, and a clear that leaves an output high or a
wake-up that fails adds to the bench's failures.

Icarus 13 gives ``$isunknown`` of a concatenation as 1, so each output is
tested on its own. The registers are forced unknown only with the clear
released, because the RTL's clear acts on an edge and a register made
unknown under a held clear would stay unknown in simulation, though not in
silicon.

Flow
----

``flow/run.sh`` runs the stock OpenROAD flow under ``$FLOW_HOME`` (platform
sky130hd) into a folder of its own, with one thread for every tool. The
settings are in ``flow/config.mk`` and ``flow/wakeup_qualifier.sdc``:

==============================  ================================================
setting                         value
==============================  ================================================
die and core                    50 x 50 um, core 40 x 40 um
corners repaired and timed      slow ss_n40C_1v60, fast ff_100C_1v95 (the kit has
                                no 125 C view)
setup and hold repair margins   0.1 ns
clock_raw                       500 ns, uncertainty 0.5 ns setup, 0.1 ns hold
derates                         0.95 early, 1.05 late, on cells and nets
enable, power_good              0 to 125 ns after a rising edge
outputs                         125 ns before a rising edge, 10 fF
==============================  ================================================

The untrimmed range reaches about 1.3 MHz, and the RC corners move that by
some 15% more, so 500 ns keeps margin over every code and corner. enable and
power_good only reach the asynchronous clears and are released while
clock_raw is held low, so a quarter period is given to them, which leaves a
quarter period to the falling edge that clocks gate_open. A release during a
short enable pulse with the core running is not bounded by the SDC. It can
move the count by one edge, and the gate still moves on a falling edge only.

``flow/corner_slack.tcl`` runs after the flow's final report and writes
``6_corner_slack.rpt``, the worst setup and hold path at each corner on the
routed design with its extracted parasitics. The stock reports give only the
worst slack over both corners. ``festrimclock/flow.py`` reads that report
and the detailed router's violation report, which must agree with the last
count in the route log.

The flow's final netlist replaces the yosys netlist in the supply bench's
off run, through ``synth/gate_spice.py``. The netlist leaves out the tap and
fill cells, which hold no transistors, and the clock tree's load buffer
(clkload0) drives nothing, so its output gets a node of its own.

Results
-------

==================================  ============  ==================================================
figure                              value         run
==================================  ============  ==================================================
qualifier.failures                  0             ``signoff sim signoff/festrimclock.toml qualifier``
qualifier.unknown_outputs           0             same run
flow.route_violations               0             ``signoff sim signoff/festrimclock.toml flow``
flow.setup_slack_slow_ns            122.56        same run, routed and extracted
flow.hold_slack_slow_ns             0.330         same run
flow.setup_slack_fast_ns            123.91        same run
flow.hold_slack_fast_ns             0.114         same run
supply.off_na at fast, flow netlist 108.59 nA     ``signoff sim ... supply --corner fast``, drawn
                                                  blocks extracted, others schematic
supply.off_na at fast, yosys        108.60 nA     same deck and run conditions
==================================  ============  ==================================================

The qualifier figures above were first taken on a placeholder of the
real-number model with the same interface. On ``model/festrimclock_model.sv``
the whole ``.ci/run`` named in the README gave the same 0 failures and 0
unknown outputs. The worst setup path is gate_open to its
pin, launched on the falling edge, and the worst hold path at fast is the
removal check of a count register's clear from power_good, which the flow
repaired with delay cells. The flow takes about 60 s on one core.

With the planted fault ``tests/faults/qualifier_rising_gate.patch`` (the gate
register on the rising edge) the bench gave ``failures = 300`` in signoff's
fault run of the row qualifier_bench.

In the supply run with the flow netlist, clock_ready rose at 1.84 us, on
the first falling edge of clock_raw, where 3.10 us is usual at fast. The
clock_ready register flipped while clock_raw stood high and no input moved,
and the switched supply dipped by 0.2 V as it did. The same deck with a
0.5 ns maximum step, run to 2.2 us, kept the register low. This is the
flip-flop event of ``timestep.rst``, and the off current does not depend on
it.

Not run
-------

- The logic bench on the flow's netlist in CI. By hand, with the kit's
  functional cell models in Icarus and zero delay, it gave ``failures = 0``
  on the placeholder model (not repeated on the real model). The reset test forces the RTL's registers by
  name and was not run on gates.
- A timed gate-level simulation with delays from the routed design.
- The kit's DRC deck on the flow's GDS and LVS (the flow's LVS target does
  not run as installed). The flow's own antenna check found no violation.
