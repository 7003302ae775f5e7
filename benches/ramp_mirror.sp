festrimclock ramp mirror alone, copy ratios in an ideal V-I loop

* SUPPLIES AND PINS
* An ideal loop holds r_top at V1 (0.49 V) across 280 kOhm, so the
* follower draws the 1.75 uA that the trimmed core draws at tt. Both ramps
* sit at 0.25 V, halfway up their swing, with the resets off.
vsupply vdd 0 {vdd}
vv1 v1 0 0.49
rtop r_top 0 280k
bloop follower_gate 0 v=max(0, min({vdd}, 1 + 1e4*(v(v1) - v(r_top))))
vq q 0 0
vqb qb 0 0
vcore_on core_on 0 {vdd}
vcore_off core_off 0 0
vramp_a ramp_a 0 0.25
vramp_b ramp_b 0 0.25

xramp follower_gate r_top ramp_a ramp_b q qb core_on core_off vdd 0 ramp

.control
op
* ratio of each copy to the current that the follower draws through rtop;
* the period goes as the mean of their inverses
let reference = v(r_top)/280k
let ratio_a = i(vramp_a)/reference
let ratio_b = i(vramp_b)/reference
let period_factor = (1/ratio_a + 1/ratio_b)/2
if abs(v(r_top) - 0.49) > 0.001
  echo "error: r_top is not held at V1"
else
  echo "ratio_a = $&ratio_a"
  echo "ratio_b = $&ratio_b"
  echo "period_factor = $&period_factor"
end
.endc
.end
