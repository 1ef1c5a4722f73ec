latch offsets: 63 strongarm and sr latch cells, each input bisected to its turning point

vsupply vdda 0 {vdd}
vdigital dvdd 0 {dvdd}

* clock through the converter's own driver, first rising edge at 2 ns at the source
vclk clk_source 0 pulse(0 {dvdd} 1.95n 100p 100p 12.4n 25n)
rclk clk_source clk 100
vpd pd 0 0
xclkdrv vdda 0 clk pd ck clkdrv

* estimated wire loads of ck and of each latch output to the encoder, and the core's ck wiring
xwires @wires@ wires
cckwiring ck 0 @ck_wiring@

* each latch behind a stand-in for its preamp: a load of the same geometry and the drain capacitance,
* at the preamp's own output common mode
vcommon common 0 @common@
@latches@

.option klu
.control
set num_threads=1
let count = @count@
let low = unitvec(count) * (-@range@)
let high = unitvec(count) * @range@
let unresolved = vector(count) * 0
let step = 0

* every step starts again from the operating point, with every strongarm in reset and every
* sr latch balanced, so its one conversion carries no memory of the last and no hysteresis
while step lt @steps@
  let middle = (low + high) / 2
  foreach k @indices@
    let index = $k - 1
    let half = middle[index] / 2
    let minus = -half
    alter vp$k dc = $&half
    alter vn$k dc = $&minus
  end
  tran 50p 8n 0 @max_step@
  let vhalf = v(vdda)[0] / 2
  foreach k @indices@
    let index = $k - 1
    meas tran decided find v(t$k) at=8n
    meas tran against find v(tb$k) at=8n

    * high: turning point below the middle; low: above; unresolved: at the middle
    let settled = abs(decided - against) gt vhalf
    let up = settled * (decided gt against)
    let down = settled * (decided lt against)
    let unresolved[index] = unresolved[index] + (1 - settled)
    let low[index] = low[index] + (1 - up) * (middle[index] - low[index])
    let high[index] = high[index] + (1 - down) * (middle[index] - high[index])
  end
  destroy all
  let step = step + 1
end
print low high unresolved > latch.txt
rusage time
.endc
.end
