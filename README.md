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
| clock_out | output | gated clock, low until clock_ready |
| clock_ready | output | high while clock_out runs |

Results
-------

The figures below come from one run of `.ci/run` on a clean clone of commit
dd13974 (every configuration in `signoff/`), which took 25.5 minutes on 8
cores: 20.3 in the macro's rows, 2.7 in its planted faults, and 2.6 for the
build, the tests, the four drawn blocks' configurations (beside the
qualifier's flow) and the rest of the macro's run. That is under the 30
minutes that the run should stay under. Earlier runs took 33.5 minutes
(commit 70bacc4) and 32.7 minutes (commit 38e77c5), when every trim point
ran for 8 us; the trim and the model's check now read two cycles from 2 us
in 5.5 us runs (`doc/notes/timestep.rst`), and the model's block runs go six
at a time. In the macro's
configuration the OTA, the composite resistor, the ramp capacitors and the
comparators are simulated from their extracted layouts, with capacitance
only, and the tap string, bias, ramp cell, latch, clock driver and power
switch from their schematics with junction areas and estimated wire loads
("extracted core" below). The model rows come from the real-number model,
whose parameters are block runs of the extracted core at the same corner.
Corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, res and cap high)
and fast (ff, 1.98 V, 125 C, res and cap low). The trim is applied at 27 C
and 1.8 V of each corner, and gave frequency and tap codes 47 and 21 at tt,
1 and 23 at slow and 119 and 21 at fast on the transistors. The same trim on
the model chose the same codes at slow and fast, and 49 and 22 at tt. The table is printed by `tools/results_table.py` from the run's
`values.csv`, and `doc/datasheet.md` holds the same table with the plots.

| row | limit | tt | slow | fast | status | source | bench |
|---|---|---|---|---|---|---|---|
| trimmed_frequency | ±0.5% | 0.00104 | 0.09754 | 0.08301 | met | extracted core | trim |
| trimmed_frequency_typical | ±0.5% | 0.00104 |  |  | met | extracted core | trim |
| drift | ±2% | 1.339 | 1.988 | -0.7679 | met | extracted core | trim |
| untrimmed_sigma, 30 samples | at most 0.012 | 0.009399 |  |  | met | extracted core | oscillator |
| trim_range | at least 25% | 25.8 | 25.92 | 25.63 | met | model | model |
| trim_step | at most 0.6% | 0.5527 | 0.5561 | 0.548 | met | model | model |
| trim_monotonic | at least 0% | 0.3085 | 0.3012 | 0.3137 | met | model | model |
| model_agreement | ±0.5% | -0.103 | -0.2196 | -0.0023 | met | model against extracted core | model |
| comparator_delay | at most 10 ns | 26.42 | 32.97 | 26.14 | missed | extracted core | comparator |
| comparator_offset_sigma, 30 samples | at most 2 mV | 1.575 |  |  | met | extracted core | comparator |
| ota_phase_margin | at least 60 deg | 85.14 | 91.88 | 76.68 | met | extracted core | ota |
| bias_startup | at most 1 us | 0.2453 | 0.2735 | 0.2469 | met | schematic | bias |
| wakeup_time | at most 5 us | 3.962 | 4.297 | 3.205 | met | extracted core | wakeup |
| runt_pulses | at most 0 | 0 | 0 | 0 | met | extracted core | wakeup |
| first_period | ±1% | 0.0024 | -0.0048 | 0.0011 | met | extracted core | wakeup |
| active_current | at most 100 uA | 84.91 |  |  | met | extracted core | supply |
| powerdown_current | at most 1000 nA |  |  | 108.6 | met | extracted core | supply |
| qualifier_bench | at most 0 | 0 |  |  | met | RTL and model | qualifier |
| qualifier_reset | at most 0 | 0 |  |  | met | RTL | qualifier |
| flow_violations | at most 0 | 0 |  |  | met | routed gates | flow |
| setup_slack_slow | at least 0 ns | 122.6 |  |  | met | routed gates | flow |
| hold_slack_slow | at least 0 ns | 0.3304 |  |  | met | routed gates | flow |
| setup_slack_fast | at least 0 ns | 123.9 |  |  | met | routed gates | flow |
| hold_slack_fast | at least 0 ns | 0.1138 |  |  | met | routed gates | flow |
| duty_cycle (stretch) | 48 to 52% | 50.01 | 49.99 | 50 | met | extracted core | oscillator |
| cycle_jitter (stretch) | at most 0.1% | 0.07168 | 0.05856 | 0.09336 | met | extracted core | jitter |
| dead_state_recovery | at least 3 | 5 | 4 | 6 | met | extracted core | deadlock |
| wakeup_repeat | at most 50 ns | 6.09 | 2.38 | 1.04 | met | extracted core | wakeup |
| gate_level_early_ready | at most 0 | 0 | 0 | 0 | met | extracted core | wakeup_gates |
| gate_level_runt_pulses | at most 0 | 0 | 0 | 0 | met | extracted core | wakeup_gates |
| gate_level_ready_drops | at most 0 | 0 | 0 | 0 | met | extracted core | wakeup_gates |
| threshold_at_crossing | at most 1 mV | 0.8972 | 0.726 | 1.051 | missed | extracted core | threshold |
| v1_settling | at most 0.2% | 0.2418 | 0.5527 | 0.0714 | missed | extracted core | threshold |

The drawn blocks in their own configurations, on the extracted layout
alone:

| block | row | limit | tt | slow | fast | area |
|---|---|---|---|---|---|---|
| OTA | phase margin (`ota_alone`) | 60 deg | 81.9 deg | 92.6 deg | 72.2 deg | 11356 um2 |
| composite resistor | range over 128 codes | 25% | 27.42% | 27.15% | 27.49% | 27093 um2 |
| composite resistor | largest step | 0.6% | 0.596% | 0.590% | 0.595% | |
| composite resistor | smallest step | 0 | 0.293% | 0.111% | 0.344% | |
| ramp capacitors | ramp B against ramp A | 0.5% | +0.033% | +0.029% | +0.037% | 3783 um2 |
| comparator | delay (`comparator_alone`) | 10 ns | 25.7 ns | 28.0 ns | 28.1 ns | 14521 um2 |
| comparator | offset sigma, 30 samples | 2 mV | 1.88 mV | | | |

| OTA | ![OTA](doc/plots/layout_ota.png) |
|---|---|
| composite resistor | ![composite resistor](doc/plots/layout_composite_resistor.png) |
| ramp capacitors | ![ramp capacitors](doc/plots/layout_ramp_capacitor.png) |
| comparator | ![comparator](doc/plots/layout_comparator.png) |

The comparator delay misses its limit by a factor of about three, and the
wiring of the drawn pair adds about 9 ns to the schematic's 16 ns. The
threshold change at the crossing misses at fast and V1's settling at slow.
`signoff/pending` lists these with their reasons, and the design notes in
`doc/notes/` give the causes and the attempts.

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
