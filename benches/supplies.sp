agamo supply and reference currents: settled power-down, 40 MS/s with a full-scale 1 MHz sine, power-down again
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/agamo.sp
.include cosim/encoder_bridge.sp
.param vdd=1.8 dvdd=1.8 clock_start=20n
.include converter.sp

vvdda vdda 0 {vdd}

* operating point with pd high, release at 300 ns, pd high again at 1650 ns
vpd pd_source 0 pwl(0 {dvdd} 300n {dvdd} 300.1n 0 1650n 0 1650.1n {dvdd})

* one sine period over the 40 conversions from 645 ns, mid-scale before and after: the second sine
* cancels the first from 1645 ns, so the input moves no charge into vdda in power-down
vvin vin_source vin_rest sin(1.05 0.238 1meg 645n)
vstop vin_rest 0 sin(0 -0.238 1meg 1645n)

.option klu
.control
save vdda refp_source refn_source vvdda#branch vrefp#branch vrefn#branch
* the bridges would lower trtol to 1
set xtrtol=7
tran 250p 1950n 0 1n
let delivered = -(v(vdda) * i(vvdda) + v(refp_source) * i(vrefp) + v(refn_source) * i(vrefn))

* settled power-down, seven clock periods before release. The operating point can leave an sr latch
* between its levels, where it draws up to 45 uA from vdda until the first clock edges resolve it, so
* the window starts at 120 ns.
meas tran pd_vdda avg i(vvdda) from=120n to=295n
meas tran pd_refp avg i(vrefp) from=120n to=295n
meas tran pd_refn avg i(vrefn) from=120n to=295n

* active, after the wake
meas tran active_vdda avg i(vvdda) from=645n to=1645n
meas tran active_refp avg i(vrefp) from=645n to=1645n
meas tran active_refn avg i(vrefn) from=645n to=1645n
meas tran active_w avg delivered from=645n to=1645n

* 200 to 300 ns after pd rises, the window of powerdown.sp, while the currents are still falling
meas tran after_vdda avg i(vvdda) from=1850n to=1950n
meas tran after_refp avg i(vrefp) from=1850n to=1950n
meas tran after_refn avg i(vrefn) from=1850n to=1950n

* current into refp and out of refn
let vdda_active_ma = -1e3 * active_vdda
let refp_active_ua = -1e6 * active_refp
let refn_active_ua = 1e6 * active_refn
let active_mw = 1e3 * active_w
let vdda_pd_ua = -1e6 * pd_vdda
let refp_pd_ua = -1e6 * pd_refp
let refn_pd_ua = 1e6 * pd_refn
let vdda_after_pd_ua = -1e6 * after_vdda
let refp_after_pd_ua = -1e6 * after_refp
let refn_after_pd_ua = 1e6 * after_refn
print vdda_active_ma refp_active_ua refn_active_ua active_mw
print vdda_pd_ua refp_pd_ua refn_pd_ua vdda_after_pd_ua refp_after_pd_ua refn_after_pd_ua
rusage time
.endc
.end
