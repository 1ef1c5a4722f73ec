one slice at 40 MS/s, small and full-scale steps around its tap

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

* vin through 50 ohm, each value held from lead before its decision to lead before the next
* decisions 1 to 10: +1 mV, -1 mV, +10 mV, -10 mV, 1.32 V, -1 mV, 0.78 V, +1 mV, -1 mV, +1 mV
.param lead=20n
vvin vinsource 0 pwl(0 {tap+1m}
+ {50n-lead} {tap+1m} {50.1n-lead} {tap-1m}
+ {75n-lead} {tap-1m} {75.1n-lead} {tap+10m}
+ {100n-lead} {tap+10m} {100.1n-lead} {tap-10m}
+ {125n-lead} {tap-10m} {125.1n-lead} 1.32
+ {150n-lead} 1.32 {150.1n-lead} {tap-1m}
+ {175n-lead} {tap-1m} {175.1n-lead} 0.78
+ {200n-lead} 0.78 {200.1n-lead} {tap+1m}
+ {225n-lead} {tap+1m} {225.1n-lead} {tap-1m}
+ {250n-lead} {tap-1m} {250.1n-lead} {tap+1m})
rvin vinsource vin 50

xslice vdda 0 vin vref nbias ck t slice
* encoder input bridge and wire
cload t 0 15f

.control
set num_threads=1
compose expected values 1 0 1 0 1 0 0 1 0 1
compose small values 1 1 0 0 0 1 0 1 1 1
let errors = 0
let late_errors = 0
let delay_small = 0
let delay_large = 0
let slice_uw = 0

* lowest, middle and highest tap with vin moved 5 ns after the previous edge,
* then the lowest tap with vin moved at the falling edge, 12.5 ns before the decision
foreach run 1 2 3 4
  if $run eq 1
    alterparam tap = 0.812
  end
  if $run eq 2
    alterparam tap = 1.05
  end
  if $run eq 3
    alterparam tap = 1.288
  end
  if $run eq 4
    alterparam tap = 0.812
    alterparam lead = 12.5n
  end
  reset
  tran 10p 260n 0 10p
  let vhalf = v(vdda)[0]/2
  let misses = 0
  let k = 0
  while k lt 10
    let edge = 25e-9*(k+1)
    let early = edge - 0.5e-9
    let late = edge + 3e-9
    let level_late = -100
    meas tran level_late find v(t) at=$&late
    let decided = level_late gt vhalf
    if level_late lt -10
      let misses = misses + 1
      echo "run $run decision $&k: no value"
    end
    if decided ne expected[k]
      let misses = misses + 1
      echo "run $run decision $&k: t wrong 3 ns after ck"
    end
    if k gt 0
      if expected[k] ne expected[k-1]
        let crossing = -100
        meas tran crossing when v(t)=$&vhalf cross=1 from=$&early
        let delay = crossing - edge
        if crossing lt -10
          let misses = misses + 1
          echo "run $run decision $&k: t did not move"
        end
        echo "run $run decision $&k: delay $&delay"
        if $run eq 4
          let delay = 0
        end
        if small[k] eq 1
          if delay gt delay_small
            let delay_small = delay
          end
        else
          if delay gt delay_large
            let delay_large = delay
          end
        end
      end
    end
    let k = k + 1
  end
  if $run eq 2
    meas tran supply_average avg i(vsupply) from=25n to=250n
    let slice_uw = -supply_average*v(vdda)[0]*1e6
  end
  if $run eq 4
    let late_errors = misses
  else
    let errors = errors + misses
  end
end

let delay_small_ns = delay_small*1e9
let delay_large_ns = delay_large*1e9
echo "decision_errors = $&errors"
echo "late_step_errors = $&late_errors"
echo "t_delay_small_ns = $&delay_small_ns"
echo "t_delay_large_ns = $&delay_large_ns"
echo "slice_uw = $&slice_uw"
.endc

.end
