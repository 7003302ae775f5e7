festrimclock ramp capacitors, charged one at a time

* RAMP A RUNNING, RAMP B HELD
* 2 uA as from the mirror copy; the held ramp sits on its reset switch's 1 kOhm.
ia 0 a_ramp_a pwl 0 0 10n 0 11n 2u
rheld_b a_ramp_b 0 1k
rdc_a a_ramp_a 0 1T   $ a DC path only
xcharge_a a_ramp_a a_ramp_b 0 ramp_capacitor

* RAMP B RUNNING, RAMP A HELD
ib 0 b_ramp_b pwl 0 0 10n 0 11n 2u
rheld_a b_ramp_a 0 1k
rdc_b b_ramp_b 0 1T
xcharge_b b_ramp_a b_ramp_b 0 ramp_capacitor

.control
save v(a_ramp_a) v(b_ramp_b)
tran 0.5n 900n
meas tran start_a when v(a_ramp_a)=0.05 rise=1
meas tran end_a when v(a_ramp_a)=0.5 rise=1
meas tran start_b when v(b_ramp_b)=0.05 rise=1
meas tran end_b when v(b_ramp_b)=0.5 rise=1
if end_a > start_a and end_b > start_b
  let cap_a_pf = 1e12*2u*(end_a - start_a)/0.45
  let cap_b_pf = 1e12*2u*(end_b - start_b)/0.45
  let match_pct = 100*(cap_b_pf/cap_a_pf - 1)
  echo "cap_a_pf = $&cap_a_pf"
  echo "cap_b_pf = $&cap_b_pf"
  echo "match_pct = $&match_pct"
else
  echo "error: a ramp did not reach 0.5 V"
end
.endc
.end
