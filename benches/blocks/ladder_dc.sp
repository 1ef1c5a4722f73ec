ladder dc: span, lsb, power-down switch resistances and the rest of the taps in power-down
.include ../../circuits/ladder.sp

vsupply vdda 0 {vdd}
vrefp refp_source 0 1.3
vrefn refn_source 0 0.8
rrefp refp_source refp 50
rrefn refn_source refn 50
vpd pd 0 0
vlevel level 0 {vdd}
xladder vdda 0 refp refn pd tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34
+ tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52
+ tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 ladder

.control
op
let current = -i(vrefp)
let switch_ohm = (v(refp) - v(xladder.top)) / current
let switch_n_ohm = (v(xladder.bottom) - v(refn)) / current
let unit_ohm = (v(xladder.top) - v(xladder.bottom)) / 64 / current
let lsb_mv = 1000 * (v(tap63) - v(tap1)) / 62
let span_low_v = v(tap1) - lsb_mv / 1000
let span_high_v = v(tap63) + lsb_mv / 1000
let tap32_v = v(tap32)
let ladder_mw = 1000 * current * 0.5
print switch_ohm switch_n_ohm unit_ohm lsb_mv span_low_v span_high_v tap32_v ladder_mw

* power-down, gate at the corner's vdd
let high = v(level)
alter vpd dc = $&high
op
let off_na = -1e9 * i(vrefp)
let tap32_rest_v = v(tap32)
let rest = vector(63)
let index = 0
while index lt 63
  let k = index + 1
  let rest[index] = v(tap$&k)
  let index = index + 1
end
let rest_spread_mv = 1000 * (vecmax(rest) - vecmin(rest))
print off_na tap32_rest_v rest_spread_mv
.endc
.end
