array threshold sweep: the core with every comparator in reset, vin ramped up and down across the ladder

vsupply vdda 0 {vdd}

* tail line from the converter's bias block; clk held low through the clock driver keeps every
* strongarm in reset, so each preamp sees only its latch's input gates
vpd pd 0 0
vclk clk 0 0
xbias vdda 0 pd nbias bias
xclkdrv vdda 0 clk pd ck clkdrv
xwires @wires@ wires

* references through 50 ohm
vrefp refp_source 0 1.3
vrefn refn_source 0 0.8
rrefp refp_source refp 50
rrefn refn_source refn 50

* input through 50 ohm, up and down at the same slope so that the preamp's lag cancels in the mean
* of both crossings (a dc sweep of the mismatched array needs gmin stepping at every point), then
* fast ramps up and down that drag the taps and time each slice's lag. The fast ramps are given in
* pieces of about @piece@ s, which bound the time step there, since every piece ends on a time point.
.param low=@low@ high=@high@ ramp=@ramp@ hold=@hold@
vvin vin_source 0 ac 1 pwl(0 {low} {hold} {low} {hold+ramp} {high} {2*hold+ramp} {high} {2*hold+2*ramp} {low}
+ @fast_points@)
rvin vin_source vin 50

xcore @ports@ core

.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the input pin's ac voltage at the ends and the middle of the range, every comparator in reset
let levels = vector(@ac_count@)
let real_parts = vector(@ac_count@)
let imaginary_parts = vector(@ac_count@)
let index = 0
foreach level @ac_levels@
  alterparam low = $level
  reset
  ac lin 1 @ac_frequency@ @ac_frequency@
  let levels[index] = $level
  let real_parts[index] = real(v(vin))
  let imaginary_parts[index] = imag(v(vin))
  destroy all
  let index = index + 1
end
print levels real_parts imaginary_parts > input.txt
alterparam low = @low@
reset

save v(vin) v(refp) v(@top@) v(@bottom@) v(refn) @outputs@ @taps@
tran @step@ @stop@ 0 @max_step@
wrdata sweep.txt v(vin) v(refp) v(@top@) v(@bottom@) v(refn) @outputs@ @taps@
rusage time
.endc
.end
