preamp gain and bandwidth, loaded with its strongarm

.param vdd=1.8

.include ../../circuits/preamp.sp
.include ../../circuits/strongarm.sp

vsupply vdda 0 {vdd}

* tail line, a bench current into the bias block's diode
vbias biassupply 0 {vdd}
ibias biassupply nbias 100u
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* input through 50 ohm, tap through a mid-ladder 500 ohm
vvin vinsource 0 dc 1.05 ac 1
rvin vinsource vin 50
vvtap tapsource 0 dc 1.05
rvtap tapsource tap 500

xpreamp vdda 0 vin tap nbias outp outn preamp
xlatch vdda 0 outp outn 0 latchp latchn strongarm

.control
set num_threads=1

* gain and bandwidth at the lowest (0.812 V), middle and highest (1.288 V) tap
alter vvin dc = 0.812
alter vvtap dc = 0.812
ac dec 40 1k 10g
let gain = mag(v(outp)-v(outn))
meas ac gain_low find gain at=1k
let corner = gain_low/sqrt(2)
meas ac bw_low when gain=corner fall=1
let bw_low_mhz = bw_low/1e6
echo "gain_low = $&gain_low"
echo "bw_low_mhz = $&bw_low_mhz"
destroy all

alter vvin dc = 1.05
alter vvtap dc = 1.05
ac dec 40 1k 10g
let gain = mag(v(outp)-v(outn))
meas ac gain_mid find gain at=1k
let corner = gain_mid/sqrt(2)
meas ac bw_mid when gain=corner fall=1
let bw_mid_mhz = bw_mid/1e6
echo "gain_mid = $&gain_mid"
echo "bw_mid_mhz = $&bw_mid_mhz"
destroy all

alter vvin dc = 1.288
alter vvtap dc = 1.288
ac dec 40 1k 10g
let gain = mag(v(outp)-v(outn))
meas ac gain_high find gain at=1k
let corner = gain_high/sqrt(2)
meas ac bw_high when gain=corner fall=1
let bw_high_mhz = bw_high/1e6
echo "gain_high = $&gain_high"
echo "bw_high_mhz = $&bw_high_mhz"
destroy all

* tail headroom, lowest tap with vin at the bottom of its range
alter vvin dc = 0.78
alter vvtap dc = 0.812
op
let tail_vds = v(xpreamp.tail)
let tail_vdsat = @m.xpreamp.xtail.msky130_fd_pr__nfet_01v8[vdsat]
let tail_margin = tail_vds - tail_vdsat
let tail_ua = @m.xpreamp.xtail.msky130_fd_pr__nfet_01v8[id]*1e6
print tail_vds tail_vdsat tail_margin tail_ua

* operating point at mid-scale
alter vvin dc = 1.05
alter vvtap dc = 1.05
op
let outcm = (v(outp)+v(outn))/2
let gm_id = @m.xpreamp.xa1.msky130_fd_pr__nfet_01v8_lvt[gm]/@m.xpreamp.xa1.msky130_fd_pr__nfet_01v8_lvt[id]
let preamp_uw = -i(vsupply)*v(vdda)*1e6
print outcm gm_id preamp_uw
.endc

.end
