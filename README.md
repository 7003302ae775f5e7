festrimclock
============

festrimclock is a trimmed 1.000 MHz RC relaxation oscillator for the SKY130
process, delivered as a hard macro at transistor level. A two-temperature trim
(7-bit frequency code, 5-bit gate tap code) sets it to 1.000 MHz at 27 C and
1.8 V and holds it from -40 to 125 C on a 1.62 to 1.98 V supply. The positive
temperature coefficient of the res_high_po trim array is cancelled by an
nfet_01v8 in weak inversion with a res_high_po shunt across it, at the
grounded end of the array; the gate tap sets how much of the current it takes
when hot. A wake-up qualifier holds the output low until the oscillator has
settled, then ungates it on a clean edge.

The leaf cells are xschem schematics. Some were first written as SPICE
netlists and converted by `tools/spice_to_xschem.py`; the schematics are the
source now. The OTA, the composite resistor, the two ramp capacitors and the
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
        | trim array + nfet and shunt    |     (ramp_capacitor, 2 x 1.66 pF)
        +--------------------------------+            |          |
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
| `cells/*.sch` | leaf blocks as xschem schematics; `composite_resistor` and `tap_string` are typed out by the script beside them, through `cells/sheet.py` |
| `build/cells/*.spice` | leaf netlists, made by xschem from the schematics (`make cells`) |
| `layout/*.tcl` | one Magic script for each drawn block (`make layout` writes `build/layout/*.gds`) |
| `tools/spice_to_xschem.py` | the converter from a leaf netlist in the project's SPICE style to a schematic |
| `tools/layout_png.py` | the layout pictures in `doc/plots/` (`make layout-pictures`) |
| `spice/festrimclock_core.spice` | the analog core with the qualifier's ports brought out |
| `spice/festrimclock.spice` | the macro: core and qualifier |
| `spice/qualifier_cosim.spice` | the qualifier in ngspice through d_cosim and Icarus |
| `rtl/` | the wake-up qualifier and its testbench |
| `synth/` | the qualifier's synthesis onto sky130_fd_sc_hd and its SPICE netlist of the kit's cells |
| `festrimclock/` | period and duty extraction, the trim procedure, command benches |
| `benches/` | ngspice decks and design sweeps |
| `signoff/` | sign-off configurations (the macro and each drawn block), the locked limits copy, the pending list |
| `sweeps/` | configurations and a script for the runs outside CI: range crossings and mismatch through the trim |
| `doc/` | design review, design notes, layout pictures |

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

The figures below come from one run of `.ci/run` on a clean clone (every
configuration in `signoff/`). In the macro's configuration the OTA, the
composite resistor, the ramp capacitors and the comparators are simulated
from their extracted layouts, with capacitance only, and the tap string,
bias, ramp cell, latch, clock driver and power switch from their schematics
with junction areas and estimated wire loads. The bench that made each
figure is named in the last column. Corners are tt (1.8 V, 27 C), slow (ss,
1.62 V, -40 C, res and cap high) and fast (ff, 1.98 V, 125 C, res and cap
low); the trim is applied at 27 C and 1.8 V of each corner.

RESULTS_TABLE

The drawn blocks in their own configurations, on the extracted layout
alone:

| block | row | limit | tt | slow | fast | area |
|---|---|---|---|---|---|---|
BLOCK_TABLE

| OTA | ![OTA](doc/plots/layout_ota.png) |
|---|---|
| composite resistor | ![composite resistor](doc/plots/layout_composite_resistor.png) |
| ramp capacitors | ![ramp capacitors](doc/plots/layout_ramp_capacitor.png) |
| comparator | ![comparator](doc/plots/layout_comparator.png) |

The comparator delay misses its limit by a factor of about three, and the
wiring of the drawn pair adds about 9 ns to the schematic's 16 ns. The
repeat wake-up spread at slow, the threshold change at fast and V1's
settling at slow are open. `signoff/pending` lists these with their reasons,
together with the parts not built yet (the real-number model, the logic
bench, the flow, the jitter estimate, the datasheet) and the bias start-up at
the fast and cold crossing, found outside CI. The design notes in
`doc/notes/` give the causes and the attempts.

Tools
-----

The project needs `signoff`, the sign-off command installed on the machine,
with ngspice 45, Icarus Verilog 13, xschem 3.4, Magic, Yosys, the SKY130 kit
under `$PDK_ROOT`, GNU make and Python 3 with NumPy and pytest. The layout
pictures need KLayout's Python module. `signoff` judges every row of the
specification. Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failure is on the pending list.

Two commands do the set-up and the work on a fresh machine:

```sh
make trim     # trims the whole circuit at the typical corner and prints codes and frequency
make test     # builds the qualifier, runs its testbench and the Python tests
```

The whole sign-off is `make signoff` (or `signoff run signoff/festrimclock.toml`),
and `.ci/run` runs every configuration in `signoff/` after the tests. Two
sweeps stay outside CI, and their results are kept in the design notes:

```sh
make crossings       # each block's shortest bench at the range crossings, then without ng_nomodcheck
make trim-mismatch   # the trim at tt for five fixed mismatch seeds
```
