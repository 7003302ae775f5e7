festrimclock OTA alone, loop broken at its inverting input

* SUPPLIES AND PINS
* V1 comes through the string's Thevenin resistance, and the bias block's
* share is a 1 uA sink.
vsupply vdd 0 {vdd}
vv1 v1_source 0 0.5
rv1 v1_source v1 19k
cv1 v1 0 1p
ibias ibias 0 1u
venable enable_source 0 {vdd}
rcore_on enable_source core_on 1k
rcore_off 0 core_off 1k

* LOOP LOAD
* The follower, the mirror diode above it and 250 kOhm of res_high_po stand
* for the ramp cell and the composite resistor, which are not drawn here.
xota v1 feedback follower_gate ibias core_on core_off vdd 0 ota
xfollower mirror_gate follower_gate r_top 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmirror mirror_gate mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=12 ad=6.96 as=6.96 pd=48.58 ps=48.58
xresistor r_top 0 0 sky130_fd_pr__res_high_po w=1.41 l=1100
cr_top r_top 0 0.3p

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
