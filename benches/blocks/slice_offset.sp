one slice, input-referred offset of one mismatch sample

.param vdd=1.8

.include ../../circuits/preamp.sp
.include ../../circuits/strongarm.sp
.include ../../circuits/srlatch.sp
.include ../../circuits/slice.sp

vsupply vdda 0 {vdd}

* tail line, a bench current into the bias block's diode
vbias biassupply 0 {vdd}
ibias biassupply nbias 100u
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* clock, 40 MHz with 100 ps edges, first rising edge at 25 ns
vck ck 0 pulse(0 {vdd} 24.95n 100p 100p 12.4n 25n)

* tap through a mid-ladder 500 ohm
.param tap=1.05
vvref refsource 0 dc {tap}
rvref refsource vref 500

* vin through 50 ohm, 0.2 mV a conversion from tap-4 mV at edge 1 to tap+4 mV at edge 41
vvin vinsource 0 pwl(0 {tap-4.2m} 1025n {tap+4m})
rvin vinsource vin 50

xslice vdda 0 vin vref nbias ck t slice
* encoder input bridge and wire
cload t 0 15f

.control
set num_threads=1
tran 20p 1040n 0 20p
let vhalf = v(vdda)[0]/2
let flip = -100
let k = 1
while k le 41
  let late = 25e-9*k + 12e-9
  let level = -100
  meas tran level find v(t) at=$&late
  if flip lt -10
    if level gt vhalf
      let edge = 25e-9*k
      meas tran ramp find v(vinsource) at=$&edge
      let flip = (ramp - 0.1e-3 - v(refsource)[0])*1e3
    end
  end
  let k = k + 1
end

* no flip within +-4 mV fails the row
if flip lt -10
  echo "no flip within +-4 mV"
  let flip = 1e3
end
let slice_offset_mv = flip
echo "slice_offset_mv = $&slice_offset_mv"
rusage time
.endc

.end
