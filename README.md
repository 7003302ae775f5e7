festrimclock
============

festrimclock is a trimmed 1.000 MHz RC relaxation oscillator for the SKY130
process, delivered as a hard macro at transistor level. A two-temperature trim
(7-bit frequency code, 5-bit gate tap code) sets it to 1.000 MHz at 27 C and
1.8 V and aims to hold it from -40 to 125 C on a 1.62 to 1.98 V supply. The
temperature coefficient of the res_high_po trim array is cancelled by a triode
nfet_01v8 in series with it. A wake-up qualifier holds the output low until the
oscillator has settled, then ungates it on a clean edge.

This is a first cut. Every block is a schematic at transistor level, and no
block is drawn yet. The leaf cells are xschem schematics. Eight of them were
first written as SPICE netlists and converted once by
`tools/spice_to_xschem.py`; the schematics are the source now. The netlists
that xschem makes from all ten were compared device by device (ports, nodes,
W, L, junction areas and perimeters, wire loads) with the SPICE netlists they
replaced, and match. Rows not yet met, and parts not yet built, are listed in
`signoff/pending`.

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
        | trim array + triode nfet       |     (ramp_capacitor, 2 x 1.4 pF)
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
| `tools/spice_to_xschem.py` | the converter that turned the first SPICE leaves into schematics |
| `spice/festrimclock_core.spice` | the analog core with the qualifier's ports brought out |
| `spice/festrimclock.spice` | the macro: core and qualifier |
| `spice/qualifier_cosim.spice` | the qualifier in ngspice through d_cosim and Icarus |
| `rtl/` | the wake-up qualifier and its testbench |
| `festrimclock/` | period and duty extraction, the trim procedure, command benches |
| `benches/` | ngspice decks and design sweeps |
| `signoff/` | sign-off configuration, the locked limits copy, the pending list |
| `doc/` | design review, design notes |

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

Every figure below comes from one `signoff run signoff/festrimclock.toml`
on the schematic of every block, with junction areas and estimated wire
loads; no block is drawn or extracted yet. The bench that made each figure
is named in the last column. Corners are tt (1.8 V, 27 C), slow (ss, 1.62 V,
-40 C) and fast (ff, 1.98 V, 125 C).

| row | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| trimmed frequency error | ±0.5% | +0.076% | +0.196% | +0.008% | trim |
| codes (frequency, tap) | | 89, 31 | 51, 31 | 108, 0 | trim |
| drift over temperature and supply | ±2% | -12.29% | -12.92% | +11.41% | trim |
| untrimmed frequency sigma | 1.2% | 1.11% (30 samples) | | | oscillator |
| frequency at the nominal codes (51, 12) | | 1.0513 MHz | 0.9462 MHz | 1.2354 MHz | oscillator |
| comparator delay at 1 V/us | 10 ns | 19.6 ns | 21.9 ns | no figure | comparator |
| comparator offset sigma | 2 mV | 1.98 mV (30 samples) | | | comparator |
| OTA loop phase margin | 60 deg | 69.2 deg | 74.6 deg | 63.8 deg | ota |
| bias start-up | 1 us | 0.688 us | 0.601 us | 0.328 us | bias |
| enable to clock_ready | 5 us | 3.34 us | 3.84 us | 2.76 us | wakeup |
| runt pulses | 0 | 0 | 0 | 0 | wakeup |
| first period after ready | ±1% | -0.147% | -0.012% | -0.135% | wakeup |
| active current | 100 uA | 58.4 uA | | | supply |
| power-down current (fast, 125 C) | 1000 nA | | | 8747 nA | supply |
| duty cycle (stretch) | 50 ±2% | 49.88% | 50.11% | 49.91% | oscillator |

The drift, the comparator delay and the power-down current miss their
limits, and the comparator gives no figure at the fast corner, where it
trips before the crossing. `signoff/pending` lists these with their
reasons, together with the rows whose benches are not built yet (the
real-number model, the logic bench, the flow, the jitter estimate). The
design notes in `doc/notes/` give the causes.

Tools
-----

The project needs `signoff`, the sign-off command installed on the machine,
with ngspice 45, Icarus Verilog 13, xschem 3.4, the SKY130 kit under
`$PDK_ROOT`, GNU make and Python 3 with NumPy and pytest. `signoff` judges every row of the
specification. Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failure is on the pending list.

Two commands do the set-up and the work on a fresh machine:

```sh
make trim     # trims the whole circuit at the typical corner and prints codes and frequency
make test     # builds the qualifier, runs its testbench and the Python tests
```

An 8 us whole-circuit transient at tt takes about 9 s on one thread (see
`doc/notes/timestep.rst`), so the trim bench, about 25 such runs on two
workers, fits in CI.

The whole sign-off is `make signoff` (or `signoff run signoff/festrimclock.toml`),
which `.ci/run` calls after the tests. On this machine (8 cores) the whole
`signoff run` took 5 min 30 s and ended `SIGNOFF OPEN`: every failure is on
the pending list, and nothing is signed off.
