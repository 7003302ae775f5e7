festrimclock composite resistor, trim range over all 128 codes

* SUPPLY, TOP AND TAP GATE
* Ideal sources hold r_top at 0.5 V in place of the OTA and follower, and the
* switch drivers at 1.45 V in place of the switch supply, because this bench
* judges the resistor alone.
vsupply vdd 0 {vdd}
vswitch vswitch 0 1.45
vtop r_top 0 0.5
vtap tap_source 0 0.6
rtap tap_source vgate 1k

* CODE INPUTS
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 0
vcode6 code6 0 0
rcode0 code0 f0 1k
rcode1 code1 f1 1k
rcode2 code2 f2 1k
rcode3 code3 f3 1k
rcode4 code4 f4 1k
rcode5 code5 f5 1k
rcode6 code6 f6 1k

xresistor r_top vgate f0 f1 f2 f3 f4 f5 f6 vswitch 0 composite_resistor

.control
op
let supply = v(vdd)
set supply = "$&supply"

* CODE STEPS
* Every operating point opens a new plot, so the running figures are kept in
* shell variables rather than vectors.
set code = 0
set r_min = 1e12
set r_max = 0
set step_max = -100
set step_min = 100
repeat 128
  set bit = 0
  foreach weight 1 2 4 8 16 32 64
    let quotient = floor($code/$weight)
    let level = $supply*(quotient - 2*floor(quotient/2))
    alter vcode$bit dc = $&level
    let next_bit = $bit + 1
    set bit = "$&next_bit"
  end
  op
  let resistance = -0.5/i(vtop)
  if resistance < $r_min
    set r_min = "$&resistance"
  end
  if resistance > $r_max
    set r_max = "$&resistance"
  end
  if $code > 0
    let step = 100*(resistance/$r_previous - 1)
    if step > $step_max
      set step_max = "$&step"
    end
    if step < $step_min
      set step_min = "$&step"
    end
  end
  if $code = 0
    set r_code0 = "$&resistance"
  end
  set r_previous = "$&resistance"
  destroy
  let next_code = $code + 1
  set code = "$&next_code"
end

* FIGURES
* A step is that of 1/R from one code to the next; a negative one is a reversal.
let range_pct = 100*($r_max - $r_min)/($r_max + $r_min)
let code0_kohm = $r_code0/1e3
let code127_kohm = $r_previous/1e3
let step_max_pct = $step_max
let step_min_pct = $step_min
echo "code0_kohm = $&code0_kohm"
echo "code127_kohm = $&code127_kohm"
echo "range_pct = $&range_pct"
echo "step_max_pct = $&step_max_pct"
echo "step_min_pct = $&step_min_pct"
.endc
.end
