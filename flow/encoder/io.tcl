# therm[k-1] under the core's t<k>, whose pin lies 19.2 k + 5.1 um from the core's origin; the strip's
# origin sits under the core's
for {set k 1} {$k <= 63} {incr k} {
    place_pin -pin_name "therm\[[expr {$k - 1}]\]" -layer met2 -location [list [expr {19.2 * $k + 5.1}] 43.02] -pin_size {0.28 1.0}
}
set_io_pin_constraint -pin_names {clk pd code[0] code[1] code[2] code[3] code[4] code[5]} -region bottom:*
