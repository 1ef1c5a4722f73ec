slice noise: one slice's preamp on ladder @tap@, and its strongarm at the start of evaluation

vsupply vdda 0 {vdd}
vpd pd 0 0

* tail line from the converter's bias block
xbias vdda 0 pd nbias bias

* ladder between the references through 50 ohm, with every tap's hold capacitor
vrefp refpsource 0 1.3
rrefp refpsource refp 50
vrefn refnsource 0 0.8
rrefn refnsource refn 50
xladder @ladder_ports@ ladder
@tap_capacitors@

* input through 50 ohm, moved to the tap's own voltage before the noise runs
vvin vinsource 0 dc 1.05 ac 1
rvin vinsource vin 50

* preamp with the drawn wiring on each output, loaded by its strongarm in reset
xpreamp vdda 0 vin @tap@ nbias outp outn preamp
cwiringp outp 0 @wiring_p@
cwiringn outn 0 @wiring_n@
xlatch vdda 0 outp outn ckheld latchp latchn strongarm

* an ideal source on ck would stand between two blocks of the macro, so the reset is held through
* a clock driver of its own with clk low
xclockheld vdda 0 0 pd ckheld clkdrv

* the strongarm with its pair drains brought out, its inputs at the preamp's output common mode,
* for an estimate of its noise at the start of evaluation. 1 H feeds hold the outputs and pair drains
* at vdda in the operating point with ck high and are open at the noise frequencies. Over the short
* transient they pass a few nA.
@probe_cell@
vcommon common 0 dc 1.3
vdiff probein common dc 0 ac 1
xprobe vdda 0 probein common ck probep proben probedrainp probedrainn @probe@
lfeedp vdda probep 1
lfeedn vdda proben 1
lfeeddrainp vdda probedrainp 1
lfeeddrainn vdda probedrainn 1

* ck through the converter's driver, loaded by the other 62 latches' clocked devices and the ck
* wiring, high in the operating points and rising at @first_edge@ in the transient
vclk clksource 0 dc {dvdd} pulse(0 {dvdd} {@first_edge@ - 50p} 100p 100p 20n 40n)
rclk clksource clk 100
xclock vdda 0 clk pd ck clkdrv
@ck_loads@
cckwiring ck 0 @ck_wiring@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set filetype=ascii

* the input moved to the tap and the strongarm's inputs to the preamp's output common mode
op
let tap_v = v(@tap@)
alter vvin dc = tap_v
op
let common_v = (v(outp) + v(outn)) / 2
alter vcommon dc = common_v
op
let tap_v = v(@tap@)
let input_v = v(vin)
let common_v = (v(outp) + v(outn)) / 2
let latch_common_v = v(common)
let offset_v = v(outp) - v(outn)
let tail_a = @tail_current@
let pair_gm = @pair_gm@
let threshold_v = abs(@threshold@)
let latch_drain_v = v(probedrainp)
let ck_v = v(ck)
print tap_v input_v common_v latch_common_v offset_v tail_a pair_gm threshold_v latch_drain_v ck_v > operating.txt
destroy all

noise v(outp, outn) vvin @sweep@ 1
setplot noise1
write preamp_noise.raw
destroy all

noise v(probedrainp, probedrainn) vdiff @sweep@ 1
setplot noise1
write latch_noise.raw
destroy all

save v(ck) v(probep) v(proben)
tran @max_step@ @stop@ 0 @max_step@
wrdata evaluation.txt v(ck) v(probep) v(proben)
rusage time
.endc
.end
