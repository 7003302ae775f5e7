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
configuration in `signoff/`), which took about 20 minutes on 8 cores, 19 of
them in the macro's `signoff run`. In the macro's configuration the OTA, the
composite resistor, the ramp capacitors and the comparators are simulated
from their extracted layouts, with capacitance only, and the tap string,
bias, ramp cell, latch, clock driver and power switch from their schematics
with junction areas and estimated wire loads. The bench that made each
figure is named in the last column. Corners are tt (1.8 V, 27 C), slow (ss,
1.62 V, -40 C, res and cap high) and fast (ff, 1.98 V, 125 C, res and cap
low); the trim is applied at 27 C and 1.8 V of each corner.

| row | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| trimmed frequency error | ±0.5% | +0.05% | +0.13% | no figure | trim |
| codes (frequency, tap) | | 47, 21 | 1, 23 | | trim |
| drift over temperature and supply | ±2% | +1.30% | +1.97% | no figure | trim |
| untrimmed frequency sigma, codes 51 and 12 | 1.2% | 0.94% (30 samples) | | | oscillator |
| comparator delay at 1 V/us | 10 ns | 26.4 ns | 33.0 ns | 26.1 ns | comparator |
| comparator offset sigma | 2 mV | 1.57 mV (30 samples) | | | comparator |
| OTA loop phase margin | 60 deg | 85.1 deg | 91.9 deg | 76.7 deg | ota |
| bias start-up | 1 us | 0.56 us | 0.33 us | 0.71 us | bias |
| enable to clock_ready | 5 us | 3.96 us | 4.30 us | 3.20 us | wakeup |
| runt pulses | 0 | 0 | 0 | 0 | wakeup |
| first period after ready | ±1% | +0.003% | +0.002% | +0.001% | wakeup |
| repeat wake-up spread | 50 ns | 6.2 ns | 1.3 ns | 1.1 ns | wakeup |
| active current | 100 uA | 84.8 uA | | | supply |
| power-down current (125 C) | 1000 nA | | | 108.5 nA | supply |
| duty cycle (stretch) | 50 ±2% | 50.05% | 49.98% | 50.05% | oscillator |
| dead-state recovery, periods | at least 3 | 5 | 4 | 6 | deadlock |
| gate-level early ready, runts, ready drops | 0 | 0, 0, 0 | 1, 23, 0 | 0, 0, 0 | wakeup_gates |
| threshold change at the crossing | 1 mV | 0.90 mV | 0.73 mV | 1.06 mV | threshold |
| V1 at 1.5 us against settled | 0.2% | 0.24% | 0.56% | 0.07% | threshold |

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
wiring of the drawn pair adds about 9 ns to the schematic's 16 ns. At fast,
one drift point of the trim, and at slow, the gate-level wake-up, met a
latch event that a finer time step removes (`doc/notes/timestep.rst`), so
the trim gives no figure at fast. The threshold change at fast and V1's
settling at slow are open too. `signoff/pending` lists these with their
reasons, together with the parts not built yet (the real-number model, the
logic bench, the flow, the jitter estimate, the datasheet) and the bias
start-up at the fast and cold crossing, found outside CI. The design notes
in `doc/notes/` give the causes and the attempts.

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
