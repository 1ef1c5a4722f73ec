agamo aperture: the instant at which slice 32 samples vin, bisected on a full-scale sine
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/agamo.sp
.param vdd=1.8 dvdd=1.8 clock_start=150n
.include converter_core.sp

vvdda vdda 0 {vdd}
vpd pd_source 0 0

* full-scale sine through 50 ohm, running from time zero and rising through 1.05 V at crossing
.param frequency=18.125meg crossing=240n
vvin vin_source 0 sin(1.05 0.238 {frequency} 0 0 {-360*frequency*crossing})

.option klu
.control
set num_threads=1

* the decision of slice 32 at the fifth clock edge, at 18.125 and 3.125 MHz: each run times the
* instants at which the vin pin and the source pass tap 32 as the array drags it, and the clk pin's edge
let frequencies = vector(2)
let frequencies[0] = 18.125e6
let frequencies[1] = 3.125e6
let apertures = vector(2)
let lags = vector(2)
let edge = 250.05n
let read = edge + 3n
foreach which 0 1
  let sine_frequency = frequencies[$which]
  alterparam frequency = $&sine_frequency
  let early = edge - 4n
  let late = edge + 1n
  let early_pin = 0
  let late_pin = 0
  let early_source = 0
  let late_source = 0
  let edge_pin = 0
  let step = 0
  while step lt 9
    let middle = (early + late) / 2
    alterparam crossing = $&middle
    reset
    save v(t32) v(vin) v(vin_source) v(xdut.xcore.tap32) v(clk) v(dvdd) v(vdda)
    tran 50p $&read 0 50p
    meas tran decided find v(t32) at=$&read
    meas tran clock_high find v(dvdd) at=1n
    meas tran supply find v(vdda) at=1n
    let threshold = clock_high / 2
    meas tran passed when v(vin)=v(xdut.xcore.tap32) cross=last
    meas tran source_passed when v(vin_source)=v(xdut.xcore.tap32) cross=last
    meas tran pin when v(clk)=$&threshold rise=5
    let edge_pin = pin
    if decided gt supply / 2
      let early = middle
      let early_pin = passed
      let early_source = source_passed
    else
      let late = middle
      let late_pin = passed
      let late_source = source_passed
    end
    destroy all
    let step = step + 1
  end
  let apertures[$which] = (early_pin + late_pin) / 2 - edge_pin
  let lags[$which] = (early_pin + late_pin - early_source - late_source) / 2
end
let aperture_18mhz_ns = apertures[0] * 1e9
let aperture_3mhz_ns = apertures[1] * 1e9
let input_lag_18mhz_ns = lags[0] * 1e9
let input_lag_3mhz_ns = lags[1] * 1e9
print aperture_18mhz_ns aperture_3mhz_ns input_lag_18mhz_ns input_lag_3mhz_ns
rusage time
.endc
.end
