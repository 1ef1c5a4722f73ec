* one comparator slice, t is high when vin was above vref at the last rising ck edge

.subckt slice vdda vssa vin vref nbias ck t
xpreamp vdda vssa vin vref nbias amplifiedp amplifiedn preamp
xlatch vdda vssa amplifiedp amplifiedn ck decidedp decidedn strongarm
xhold vdda vssa decidedn decidedp t tb srlatch

* tap hold, about 8.5 pf of mim above the slice, 5.0 pf on metal3 and 3.5 pf stacked over it on metal4
* the pair's gate-to-tail capacitance lets a moving vin drag the 500 ohm mid-ladder taps
* (225 mV peak to peak at 18 MHz without a cap, 19 mV with the first one, schematic sine bench at tt).
* the second cap came with the ladder's rest at mid-scale, which left the wake time to spend on it.
* its plate is on the tap and its top plate on vssa, narrower than the first so that its plate stays
* clear of the first's bottom-plate strip and the two kinds of contact don't cross
xtapcap vref vssa sky130_fd_pr__cap_mim_m3_1 w=16 l=155
xtapcap2 vssa vref sky130_fd_pr__cap_mim_m3_2 w=11 l=155
.ends slice
