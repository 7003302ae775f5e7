festrimclock
============

festrimclock is a trimmed 1.000 MHz RC relaxation oscillator for the SKY130
process, delivered as a hard macro at transistor level. A two-temperature trim
(7-bit frequency code, 5-bit gate tap code) sets it to 1.000 MHz at 27 C and
1.8 V and holds it from -40 to 125 C on a 1.62 to 1.98 V supply. The positive
temperature coefficient of the res_high_po trim array is cancelled by an
nfet_01v8 in weak inversion with a res_high_po shunt across it, at the
grounded end of the array; the gate tap sets how much of the current it takes
when hot. The array's switch drivers run from a 1.45 V level regulated from
vref, so the supply does not enter the array. Each comparator is parked by
the latch while its own ramp is held. A wake-up qualifier holds the output
low until the oscillator has settled, then ungates it on a clean edge.

The leaf cells are xschem schematics. Some were first written as SPICE
netlists and converted by `tools/spice_to_xschem.py`; the schematics are the
source now, except for the composite resistor, the tap string and the
comparator, which are typed out by the scripts beside them. The OTA, the composite resistor, the two ramp capacitors and the
comparator are drawn by Magic Tcl scripts in `layout/`, pass DRC and LVS in
their own configurations, and are simulated extracted in the whole circuit.
Rows not yet met, and parts not yet built, are listed in `signoff/pending`.

Block diagram
-------------

```
            vref (1.2 V)
              |
        +-----------+  v1 (0.5 V)   +-----+        +--------------------+
        | tap_string|-------------->| ota |------->| ramp (follower,    |
        | t[4:0]    |--+            +-----+        | cascoded mirror,   |
        +-----------+  | vgate         ^ r_top     | reset switches)    |
                       v               |           +--------------------+
        +--------------------------------+            |          |
        | composite_resistor f[6:0]      |        ramp_a      ramp_b
        | trim array + nfet and shunt    |     (ramp_capacitor, 2 x 1.78 pF)
        +--------------------------------+            |          |
              ^ vswitch (1.45 V)
        +---------------+
        | switch_supply |  from vref
        +---------------+
                                                +-----------+ +-----------+
        +------+  bias currents                 |comparator | |comparator |
        | bias |------------------------------> |  (v1)     | |  (v1)     |
        +------+                                +-----------+ +-----------+
                                                   set |          | reset
                                                     +---------------+
        enable --> power_switch --> core_on/off      |   sr_latch    |
                   hvt header --> vdd_logic          +---------------+
                        |                                   | clock_raw
                 wakeup_qualifier (SystemVerilog)  <--------+
                        | gate_open, clock_ready            v
                        +-------------------------> clock_driver --> clock_out
```

| file | contents |
|---|---|
| `cells/*.sch` | leaf blocks as xschem schematics; `composite_resistor`, `tap_string` and `comparator` are typed out by the script beside them, through `cells/sheet.py` |
| `build/cells/*.spice` | leaf netlists, made by xschem from the schematics (`make cells`) |
| `layout/*.tcl` | one Magic script for each drawn block (`make layout` writes `build/layout/*.gds`) |
| `tools/spice_to_xschem.py` | the converter from a leaf netlist in the project's SPICE style to a schematic |
| `tools/layout_png.py` | the layout pictures in `doc/plots/` (`make layout-pictures`) |
| `tools/plots.py`, `tools/results_table.py`, `tools/block_area.py` | the datasheet's plots, results table and block areas, from the run folders of a whole signoff run and the layouts |
| `spice/festrimclock_core.spice` | the analog core with the qualifier's ports brought out |
| `spice/festrimclock.spice` | the macro: core and qualifier |
| `spice/qualifier_cosim.spice` | the qualifier in ngspice through d_cosim and Icarus |
| `rtl/` | the wake-up qualifier and its testbench |
| `model/` | the real-number model of the period, and the testbench that tabulates it |
| `flow/` | the qualifier through the stock OpenROAD flow (sky130hd) |
| `cells/festrimclock.sym`, `cells/festrimclock_tb.sch` | the macro's xschem symbol and a testbench schematic that places it |
| `synth/` | the qualifier's synthesis onto sky130_fd_sc_hd for the gate-level wake-up bench, and the writer of its SPICE netlist of the kit's cells |
| `festrimclock/` | period and duty extraction, the trim procedure, command benches |
| `benches/` | ngspice decks and design sweeps |
| `signoff/` | sign-off configurations (the macro and each drawn block), the locked limits copy, the pending list |
| `sweeps/` | configurations and a script for the runs outside CI: range crossings and mismatch through the trim |
| `doc/` | datasheet, design review, design notes, plots |

Ports
-----

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vref | input | 1.2 V reference, drawn only while enabled |
| enable | input | active high |
| f[6:0] | input | frequency code, static |
| t[4:0] | input | gate tap code, static |
| clock_out | output | gated clock, low until clock_ready rises; after enable falls, at most one more whole pulse |
| clock_ready | output | high once the clock has settled, low as soon as enable falls |

Results
-------

The figures below come from one run of `.ci/run` on a clean clone of commit
d55a8b8 (every configuration in `signoff/`), which took 29.95 minutes on 8
cores: 25.6 in the macro's rows, 3.1 in its planted faults, and 1.3 for the
build, the tests, the four drawn blocks' configurations (beside the
qualifier's flow) and the rest of the macro's run. The run should stay under
30 minutes, and this one did so by 3 seconds; the run before it, on commit
cec74c2, took 32.8 minutes, and the one on e5b7787 30.3 minutes. The
commit after d55a8b8 gives the wake-up bench three runs at a time instead of
two and starts the gate-level wake-up bench first among the project's own
rows; it changes no circuit and no deck. In the macro's
configuration the OTA, the composite resistor, the ramp capacitors and the
comparators are simulated from their extracted layouts, with capacitance
only, and the tap string, bias, switch supply, ramp cell, latch, clock driver
and power switch from their schematics with junction areas and estimated
wire loads ("extracted core" below). The model rows come from the
real-number model, whose parameters are block runs of the extracted core at
the same corner. signoff's own lines call the macro's rows "on the
schematic" (for example "stretch row duty_cycle, met on the schematic" in
the run's log), although the four drawn blocks are extracted in them. Corners are tt
(1.8 V, 27 C), slow (ss, 1.62 V, -40 C, res and cap high) and fast (ff,
1.98 V, 125 C, res and cap low). The trim is applied at 27 C and 1.8 V of
each corner, and gave frequency and tap codes 52 and 16 at tt, 4 and 18 at
slow and 124 and 13 at fast on the transistors; the same trim on the model
chose the same codes at every corner. The table is printed by
`tools/results_table.py` from the run's `values.csv`, and `doc/datasheet.md`
holds the same table with the plots.

| row | limit | tt | slow | fast | status | source | bench |
|---|---|---|---|---|---|---|---|
| trimmed_frequency | ±0.5% | 0.1158 | -0.1108 | -0.1479 | met | extracted core | trim |
| trimmed_frequency_typical | ±0.5% | 0.1158 |  |  | met | extracted core | trim |
| drift | ±2% | 0.5665 | 0.7845 | -0.6654 | met | extracted core | trim |
| untrimmed_sigma, 30 samples | at most 0.012 | 0.009177 |  |  | met | extracted core | oscillator |
| trim_range | at least 25% | 26.56 | 26.55 | 26.52 | met | model | model |
| trim_step | at most 0.6% | 0.576 | 0.5767 | 0.5746 | met | model | model |
| trim_monotonic | at least 0% | 0.2362 | 0.1965 | 0.2626 | met | model | model |
| model_agreement | ±0.5% | 0.0674 | -0.0217 | 0.1764 | met | model against extracted core | model |
| comparator_delay | at most 10 ns | 8.608 | 9.864 | 8.236 | met | extracted core | comparator |
| comparator_offset_sigma, 30 samples | at most 2 mV | 1.339 |  |  | met | extracted core | comparator |
| ota_phase_margin | at least 60 deg | 85.27 | 92.02 | 76.81 | met | extracted core | ota |
| bias_startup | at most 1 us | 0.2552 | 0.2833 | 0.2658 | met | schematic | bias |
| wakeup_time | at most 5 us | 3.737 | 4.783 | 3.152 | met | extracted core | wakeup |
| runt_pulses | at most 0 | 0 | 0 | 0 | met | extracted core | wakeup |
| first_period | ±1% | 0.0042 | -0.0034 | -0.0089 | met | extracted core | wakeup |
| active_current | at most 100 uA | 96.18 |  |  | met | extracted core | supply |
| powerdown_current | at most 1000 nA |  |  | 95.08 | met | extracted core | supply |
| qualifier_bench | at most 0 | 0 |  |  | met | RTL and model | qualifier |
| qualifier_reset | at most 0 | 0 |  |  | met | RTL | qualifier |
| flow_violations | at most 0 | 0 |  |  | met | routed gates | flow |
| setup_slack_slow | at least 0 ns | 122.6 |  |  | met | routed gates | flow |
| hold_slack_slow | at least 0 ns | 0.3304 |  |  | met | routed gates | flow |
| setup_slack_fast | at least 0 ns | 123.9 |  |  | met | routed gates | flow |
| hold_slack_fast | at least 0 ns | 0.1138 |  |  | met | routed gates | flow |
| duty_cycle (stretch) | 48 to 52% | 49.97 | 49.94 | 49.96 | met | extracted core | oscillator |
| cycle_jitter (stretch) | at most 0.1% | 0.1005 | 0.08728 | 0.1175 | missed | extracted core | jitter |
| gate_level_early_ready | at most 0 | 0 | 0 | 0 | met | extracted core | wakeup_gates |
| gate_level_runt_pulses | at most 0 | 0 | 0 | 0 | met | extracted core | wakeup_gates |
| gate_level_ready_drops | at most 0 | 0 | 0 | 0 | met | extracted core | wakeup_gates |
| threshold_at_crossing | at most 1 mV | 0.5884 | 0.5035 | 0.6305 | met | extracted core | threshold |
| v1_settling | at most 0.2% | 0.2015 | 0.4628 | 0.0412 | missed | extracted core | threshold |
| dead_state_recovery | at least 3 | 4 | 4 | 6 | met | extracted core | deadlock |
| wakeup_repeat | at most 50 ns | 1.25 | 3.4 | 0.1 | met | extracted core | wakeup |
| supply_sensitivity | ±0.3% | -0.07858 | -0.08183 | -0.09543 | met | extracted core | trim |
| loop_delay_supply | ±1 ns | -0.847 | -1.316 | -0.823 | missed | model's block runs of the extracted core | model |
| loop_delay_curvature | ±0.5 ns | 0.2008 | 0.2095 | 0.1288 | met | model's block runs of the extracted core | model |
| switch_supply_phase_margin | at least 60 deg | 67.1 | 74.04 | 63.66 | met | schematic | switch_supply |
| switch_level_supply | at most 5 mV | 0.982 | 0.6385 | 3.271 | met | schematic | switch_supply |
| switch_supply_settling | at most 2 us | 1.184 | 1.615 | 0.9485 | met | schematic | switch_supply |

The drawn blocks in their own configurations, on the extracted layout
alone:

| block | row | limit | tt | slow | fast | area |
|---|---|---|---|---|---|---|
| OTA | phase margin (`ota_alone`) | 60 deg | 82.0 deg | 92.8 deg | 72.3 deg | 11356 um2 |
| composite resistor | range over 128 codes | 25% | 27.41% | 27.47% | 27.30% | 27093 um2 |
| composite resistor | largest step | 0.6% | 0.597% | 0.600% | 0.592% | |
| composite resistor | smallest step | 0 | 0.184% | 0.149% | 0.191% | |
| ramp capacitors | ramp B against ramp A | 0.5% | +0.031% | +0.027% | +0.035% | 3871 um2 |
| comparator | delay (`comparator_alone`) | 10 ns | 7.85 ns | 7.54 ns | 9.07 ns | 13512 um2 |
| comparator | offset sigma, 30 samples | 2 mV | 1.71 mV | | | |

| OTA | ![OTA](doc/plots/layout_ota.png) |
|---|---|
| composite resistor | ![composite resistor](doc/plots/layout_composite_resistor.png) |
| ramp capacitors | ![ramp capacitors](doc/plots/layout_ramp_capacitor.png) |
| comparator | ![comparator](doc/plots/layout_comparator.png) |

The comparator meets its delay at the tt, slow and fast corners, in the
macro's comparator bench (8.61, 9.86 and 8.24 ns) and in its own
configuration (7.85, 7.54 and 9.07 ns). At ss it misses 10 ns in the macro's
bench at 27 C and 1.62 V (10.12 ns) and at 125 C (10.61 and 10.22 ns at 1.62
and 1.8 V; extracted comparator, `make comparator-corners`,
`doc/notes/comparator.rst`), which `signoff/pending` lists. The threshold
change at the crossing is met. Two rows stay open, with their figures and
reasons in `signoff/pending`: V1's settling 1.5 us after enable (0.46% at
slow, 0.20% at tt) and the loop t_d's change with supply at slow (-1.32 ns
against 1 ns). The stretch row cycle_jitter misses at tt and fast (0.1005%
and 0.1175% against 0.1%). The design notes in `doc/notes/` give the causes
and the attempts.

Tools
-----

The project needs `signoff`, the sign-off command installed on the machine,
with ngspice 45, Icarus Verilog 13, xschem 3.4, Magic, Yosys, OpenROAD with
the stock ORFS flow under `$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT`, GNU
make and Python 3 with NumPy, pytest and matplotlib. The layout pictures and
block areas need KLayout's Python module. `signoff` judges every row of the
specification. Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failure is on the pending list.

Two commands do the set-up and the work on a fresh machine:

```sh
make trim     # trims the whole circuit at the typical corner and prints codes and frequency
make model    # block runs, the real-number model and the same trim on it at the typical corner, checked against one transistor run
make test     # builds the qualifier, runs its testbench and the Python tests
```

`make model` prints the model's codes, its range and steps over all 128
codes, and its error against the transistors; the model's parameters and
its period table are left in the run folder that it names.

The whole sign-off is `make signoff` (or `signoff run signoff/festrimclock.toml`),
and `.ci/run` runs every configuration in `signoff/` after the tests. Three
sweeps stay outside CI, and their results are kept in the design notes:

```sh
make crossings       # each block's shortest bench at the range crossings, then without ng_nomodcheck
make comparator-corners  # the comparator at tt, slow, fast, sf and fs over temperature and supply
make trim-mismatch   # the trim at tt for five fixed mismatch seeds
```
