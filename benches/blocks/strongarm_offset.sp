strongarm offset of one mismatch sample

.param vdd=1.8

.include ../../circuits/strongarm.sp
.include ../../circuits/srlatch.sp

vsupply vdda 0 {vdd}

* clock, 40 MHz with 100 ps edges, first rising edge at 25 ns
vck ck 0 pulse(0 {vdd} 24.95n 100p 100p 12.4n 25n)

* preamp stand-in: its output level, load resistor and drain capacitance
* the difference ramps 0.3 mV a conversion from -9.6 mV at edge 1 to +9.6 mV at edge 65
.param level={vdd-0.42}
vdrivep drivep 0 pwl(0 {level-4.875m} 1625n {level+4.875m})
vdriven driven 0 pwl(0 {level+4.875m} 1625n {level-4.875m})
xloadp drivep inp 0 sky130_fd_pr__res_high_po w=1.41 l=82.6
xloadn driven inn 0 sky130_fd_pr__res_high_po w=1.41 l=82.6
cdrainp inp 0 50f
cdrainn inn 0 50f

xlatch vdda 0 inp inn ck outp outn strongarm
xhold vdda 0 outn outp q qb srlatch
cload q 0 15f

.control
set num_threads=1
tran 20p 1650n 0 20p
let vhalf = v(vdda)[0]/2
let flip = -100
let k = 1
while k le 65
  let late = 25e-9*k + 5e-9
  let low = 100
  meas tran low find v(outn) at=$&late
  if flip lt -10
    if low lt vhalf
      let edge = 25e-9*k
      meas tran drive_p find v(drivep) at=$&edge
      meas tran drive_n find v(driven) at=$&edge
      let flip = (drive_p - drive_n - 0.15e-3)*1e3
    end
  end
  let k = k + 1
end

* no flip within +-9.6 mV fails the row
if flip lt -10
  echo "no flip within +-9.6 mV"
  let flip = 1e3
end
let strongarm_offset_mv = flip
echo "strongarm_offset_mv = $&strongarm_offset_mv"
rusage time
.endc

.end
