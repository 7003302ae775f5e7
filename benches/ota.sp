festrimclock OTA loop phase margin, V-I loop broken at the OTA inverting input

* SUPPLIES AND PINS
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 1k
venable enable_source 0 {vdd}
rcore_on enable_source core_on 1k
rcore_off 0 core_off 1k

* CODES (frequency 64, tap 12)
vhigh code_high 0 {vdd}
rf0 0 f0 1k
rf1 0 f1 1k
rf2 0 f2 1k
rf3 0 f3 1k
rf4 0 f4 1k
rf5 0 f5 1k
rf6 code_high f6 1k
rt0 0 t0 1k
rt1 0 t1 1k
rt2 code_high t2 1k
rt3 code_high t3 1k
rt4 0 t4 1k

* REFERENCE, BIAS AND LOOP
xtap vref v1 vgate t0 t1 t2 t3 t4 core_on core_off vdd 0 tap_string
xbias ibias_ota ibias_comp_a ibias_comp_b ibias_switch core_on core_off vdd 0 bias
xswitch_supply vref vswitch vswitch ibias_switch core_on core_off vdd 0 switch_supply
xota v1 feedback follower_gate ibias_ota core_on core_off vdd 0 ota
xresistor r_top vgate f0 f1 f2 f3 f4 f5 f6 vswitch 0 composite_resistor

* RAMPS AND COMPARATORS
* Both resets are held on, so both mirror copies sit in saturation near ground
* as they do while a ramp runs. A live latch has no DC state to linearise.
vreset reset_source 0 {vdd}
rreset_a reset_source reset_a 1k
rreset_b reset_source reset_b 1k
xramp follower_gate r_top ramp_a ramp_b reset_a reset_b core_on core_off vdd 0 ramp
xcapacitor ramp_a ramp_b 0 ramp_capacitor
* Comparator A runs and comparator B is parked, as at the start of ramp A.
xcompare_a ramp_a v1 set ibias_comp_a 0 core_on core_off vdd 0 comparator
xcompare_b ramp_b v1 reset ibias_comp_b reset_b core_on core_off vdd 0 comparator
cset set 0 5f   $ latch input and wire estimate
creset reset 0 5f

* LOOP PROBE
* Middlebrook double injection at the inverting input, so that the input
* capacitance of the wide pair stays on r_top. An inductor break drops it and
* reads about 3 deg high at tt. The series source keeps the loop closed at DC.
vprobe feedback r_top dc 0 ac 0
iprobe 0 r_top dc 0 ac 0

.control
save v(r_top) v(feedback) v(v1) i(vprobe)

op
let r_top_v = v(r_top)
let v1_v = v(v1)
echo "r_top_v = $&r_top_v"
echo "v1_v = $&v1_v"
if abs(r_top_v - 0.5) > 0.05 or abs(r_top_v - v1_v) > 0.005
  echo "error: operating point off, r_top is not held at v1 near 0.5 V"
  quit 1
end

* VOLTAGE INJECTION
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 1 1g
set voltage_plot = $curplot
let voltage_ratio = -v(r_top)/v(feedback)

* CURRENT INJECTION
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1 1g
let current_ratio = -(1 + i(vprobe))/i(vprobe)

* LOOP GAIN
* Both ratios are positive at low frequency in a negative loop, and so is the
* combination T = (Tv Ti - 1)/(Tv + Ti + 2).
let voltage_ratio = {$voltage_plot}.voltage_ratio
let loop = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
let loop_db = db(loop)
let loop_phase = 180*cph(loop)/pi
let dc_gain_db = loop_db[0]
let dc_phase = loop_phase[0]
if abs(dc_phase) > 10
  echo "error: loop gain is not positive at low frequency, feedback sign is wrong"
  quit 1
end

let unity_gain = -1
meas ac unity_gain when loop_db=0 fall=1
if unity_gain <= 0
  echo "error: loop gain never falls through 0 dB"
  quit 1
end
let phase_at_unity = 1000
meas ac phase_at_unity find loop_phase at=unity_gain
if phase_at_unity > 360
  echo "error: no phase found at the unity-gain frequency"
  quit 1
end
let phase_margin_deg = 180 + phase_at_unity
let unity_gain_mhz = unity_gain/1e6
echo "dc_gain_db = $&dc_gain_db"
echo "unity_gain_mhz = $&unity_gain_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
