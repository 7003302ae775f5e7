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
block is drawn yet. Rows not yet met, and parts not yet built, are listed in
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
| `cells/*.spice` | leaf blocks; `composite_resistor` and `tap_string` are typed out by the script beside them |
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

RESULTS_TABLE

Tools
-----

The project needs `signoff`, the sign-off command installed on the machine,
with ngspice 45, Icarus Verilog 13, the SKY130 kit under `$PDK_ROOT`, GNU make
and Python 3 with NumPy and pytest. `signoff` judges every row of the
specification. Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failure is on the pending list.

Two commands do the set-up and the work on a fresh machine:

```sh
make trim     # trims the whole circuit at the typical corner and prints codes and frequency
make test     # builds the qualifier, runs its testbench and the Python tests
```

The whole sign-off is `make signoff` (or `signoff run signoff/festrimclock.toml`),
which `.ci/run` calls after the tests. SIGNOFF_TIME
