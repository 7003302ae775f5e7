festrimclock datasheet
======================

festrimclock is a trimmed 1.000 MHz RC relaxation oscillator for SKY130,
delivered as a hard macro at transistor level. Two ramp capacitors are
charged in turn by a current set by V1 (0.5 V from a res_high_po string on
vref) across a composite resistor. Two comparators and an SR latch turn the
ramps into clock_raw, and a wake-up qualifier lets the clock out only after
it has settled. The frequency code (7 bits) sets the trim array. The tap
code (5 bits) sets the gate of an nfet_01v8 in weak inversion at the array's
grounded end, whose current rises when hot and cancels the rest of the
loop's temperature coefficient. A two-temperature trim at 27 C and 125 C
sets both codes.

Pins
----

| pin | direction | range | function |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | core, comparators, output driver |
| vss | supply | 0 V | ground |
| vref | input | 1.2 V | reference for the tap string, about 17 uA while enabled, none while off |
| enable | input | 0 V or vdd | active high |
| f[6:0] | input | 0 V or vdd | frequency code, static |
| t[4:0] | input | 0 V or vdd | gate tap code, static |
| clock_out | output | 0 V to vdd | gated clock, low until clock_ready rises; after enable falls, at most one more whole pulse |
| clock_ready | output | 0 V to vdd | high once the clock has settled, low as soon as enable falls |

The code pins must be static while enable is high. A change of f or t
while running moves the frequency at once and can give one short phase.

Operating conditions
--------------------

| condition | range |
|---|---|
| supply vdd | 1.62 to 1.98 V |
| junction temperature | -40 to 125 C |
| vref | 1.2 V, source impedance up to 1 kOhm |
| load on clock_out | 0.5 pF |
| process | SKY130 tt, ss and ff, with the resistor and capacitor corners |

Operation
---------

Enable high turns on the bias, the string, the OTA, the switch supply and
the comparators. The switch supply holds the trim array's switch drivers at
a 1.45 V level taken from vref, so the supply does not enter the array. While
a ramp is held at ground, the latch parks that ramp's comparator in a
low-current state, and wakes it as the ramp is released.
The SR latch is held in reset until the switched supply is up, so that every
wake-up starts from the same state. After the first rising edge of
clock_raw the qualifier counts two cycles, raises clock_ready, and opens the
output gate on the next falling edge, so the first pulse of clock_out is
whole. Enable low clears clock_ready at once. The output gate closes only on
a falling edge of clock_raw, and the core is held on until then, so no
pulse is cut whatever the phase of enable. With the core off, both ramps are
shorted, every bias node is parked and the latch is held in reset.

![wake-up at tt](plots/wakeup.png)

The wake-up above is the first run of the wakeup bench at tt (codes set
first, d_cosim qualifier), from `.ci/run` on a clean clone of commit d55a8b8.

Trim
----

A part is trimmed by measuring its own frequency at 27 C and 1.8 V and at
125 C, in three steps (`festrimclock/trim.py`):

1. Frequency code from two runs at codes 16 and 64, with the period linear
   in the code (1/f = a + b code), confirmed at the neighbours.
2. Tap code from runs at 27 C and 125 C. The taps are scanned at 0, 8, 16,
   24 and 31, the extremum of the 125 C offset is located, and the design
   offset below is bracketed on the branch where a higher tap raises
   f(125 C)/f(27 C), refined, and confirmed with its neighbours.
3. Frequency code again at 27 C with the chosen tap.

| corner | design offset f(125 C)/f(27 C) - 1 |
|---|---|
| tt | 0.00% |
| slow | +0.05% |
| fast | -0.45% |

The offsets centre the bow of the drift between -40 and 125 C. They come
from whole-circuit runs at each corner (`doc/notes/temperature_compensation.rst`).

The same steps run on the transistors (trim bench) and on the real-number
model (model bench, all 128 frequency codes and all 32 taps), with these
codes:

| corner | transistor trim (frequency, tap) | trimmed frequency, transistors | model trim (frequency, tap) | model, and transistors, at the model's codes |
|---|---|---|---|---|
| tt | 52, 16 | 1.00116 MHz | 52, 16 | 1.00183 MHz, 1.00116 MHz |
| slow | 4, 18 | 0.99889 MHz | 4, 18 | 0.99867 MHz, 0.99889 MHz |
| fast | 124, 13 | 0.99852 MHz | 124, 13 | 1.00028 MHz, 0.99852 MHz |

The model's trim chose the transistor trim's codes at every corner, and it
reads within 0.18% of the transistors there. The codes lie near the ends of
the range at slow and fast: the range reaches 1.02193 MHz at code 0 at slow
(2.3% beyond the trim) and 0.98842 MHz at code 127 at fast (1.0% beyond it),
on the transistors at the trimmed taps.

![frequency against code](plots/code.png)

![frequency against temperature after trim](plots/drift.png)

After trim the frequency stays within +0.57% and -0.17% at tt, +0.78% and
-0.24% at slow and +0.60% and -0.67% at fast from -40 to 125 C and 1.62 to
1.98 V. Between 1.62 or 1.98 V and 1.8 V at the same temperature the
trimmed frequency moves by at most 0.08%, 0.08% and 0.10% at tt, slow and
fast (row supply_sensitivity), since the array's switches run from
the switch supply and the parked comparator's delay moves little with the
supply. The plots come from the same run (`make plots` reads its folders).

Results
-------

Every row of the specification, from `.ci/run` on a clean clone of commit d55a8b8. "extracted core" means that the
OTA, composite resistor, ramp capacitors and comparators are simulated from
their extracted layouts (capacitance only) and the tap string, bias, switch
supply, ramp cell, latch, clock driver and power switch from their schematics with
junction areas and estimated wire loads. "model" is the real-number model
with parameters from block runs of the extracted core at the same corner.
Corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, res and cap high)
and fast (ff, 1.98 V, 125 C, res and cap low).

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

The comparator meets its delay at the tt, slow and fast corners (8.61, 9.86
and 8.24 ns); at ss it misses 10 ns at 27 C and 1.62 V (10.12 ns) and at
125 C (10.61 and 10.22 ns at 1.62 and 1.8 V), which `signoff/pending` lists
(`make comparator-corners`, extracted comparator in the macro's bench,
`doc/notes/comparator.rst`). The threshold change at the crossing is met. V1
has not settled 1.5 us after enable at slow and tt
(`doc/notes/tap_string.rst`, `doc/notes/untrimmed_spread.rst`), and the loop
t_d moves by 1.32 ns between 1.62 and 1.98 V at slow, against 1 ns
(`doc/notes/comparator.rst`). `signoff/pending` lists them with their
reasons. The cycle jitter, a stretch row, is an estimate from .noise, because
ngspice has no periodic noise analysis, and misses 0.1% at tt and fast
(`doc/notes/jitter.rst`).

Output
------

clock_out driven by the clock driver alone into 0.5 pF, from a 1 ns edge on
clock_raw (`signoff sim signoff/festrimclock.toml clock_output --corner
CORNER`, schematic with the driver's estimated wire loads):

| figure | tt | slow | fast |
|---|---|---|---|
| rise time, 10 to 90% | 0.21 ns | 0.33 ns | 0.19 ns |
| fall time, 90 to 10% | 0.13 ns | 0.15 ns | 0.14 ns |
| high level | vdd | vdd | vdd |
| low level | 0 V | 0 V | 0 V |

Integration
-----------

The macro is the SPICE subcircuit `festrimclock` in `spice/festrimclock.spice`
(ports vdd vss vref enable f0 to f6 t0 to t4 clock_out clock_ready), which
includes the core and one view of the qualifier. `cells/festrimclock.sym` is
its xschem symbol, and `cells/festrimclock_tb.sch` is a testbench schematic
that places it (`make integration` netlists it and runs
`benches/integration.sp` at tt).

Area
----

Bounding boxes of the drawn blocks (`make block-area`). The macro holds two
comparators. The tap string, bias, ramp cell, latch, clock driver, power
switch and qualifier are not drawn yet, so no macro outline is given. The
qualifier alone is placed and routed by the stock OpenROAD flow in a
50 um by 50 um die (`flow/`).

| block | width (um) | height (um) | area (um2) |
|---|---|---|---|
| OTA | 193.56 | 58.67 | 11356 |
| composite resistor | 190.26 | 142.40 | 27093 |
| ramp capacitors | 131.66 | 29.40 | 3871 |
| comparator | 217.45 | 62.14 | 13512 |

| OTA | composite resistor |
|---|---|
| ![OTA](plots/layout_ota.png) | ![composite resistor](plots/layout_composite_resistor.png) |

| ramp capacitors | comparator |
|---|---|
| ![ramp capacitors](plots/layout_ramp_capacitor.png) | ![comparator](plots/layout_comparator.png) |
