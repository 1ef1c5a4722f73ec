agamo input capacitance: ac at the centres of codes 5, 32 and 58 with clk held low
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/agamo.sp
.param vdd=1.8 dvdd=1.8 clock_start=20n
.include converter_core.sp
.include copy_ladder.sp

* the operating point takes the clock at its first value, low, so every strongarm is in reset
vvdda vdda 0 {vdd}
vpd pd_source 0 0
vvin vin_source 0 dc 1.05 ac 1

.option klu
.control
let levels = vector(3)
let real_parts = vector(3)
let imaginary_parts = vector(3)

* centres from the copy of the ladder, which the input does not load
op
let levels[0] = 0.5 * (v(c5) + v(c6))
let levels[1] = 0.5 * (v(c32) + v(c33))
let levels[2] = 0.5 * (v(c58) + v(c59))
destroy all

let index = 0
while index < 3
  let level = levels[index]
  alter vvin dc = $&level
  ac lin 1 10meg 10meg
  let real_parts[index] = real(v(vin))
  let imaginary_parts[index] = imag(v(vin))
  destroy all
  let index = index + 1
end
print levels real_parts imaginary_parts > input.txt
rusage time
.endc
.end
