* one comparator slice, t is high when vin was above vref at the last rising ck edge

.subckt slice vdda vssa vin vref nbias ck t
xpreamp vdda vssa vin vref nbias amplifiedp amplifiedn preamp
xlatch vdda vssa amplifiedp amplifiedn ck decidedp decidedn strongarm
xhold vdda vssa decidedn decidedp t tb srlatch

* tap hold, 5.0 pf of mim drawn beside the slice row, bottom plate on vssa
* the pair's gate-to-tail capacitance lets a moving vin drag the 500 ohm mid-ladder taps
* (225 mV peak to peak at 18 MHz without the cap, 19 mV with it, schematic sine bench at tt).
* a larger cap slows the ladder's recovery from power-down: the schematic wake bench gave
* 455 ns at ss_cold with this one, against the 500 ns limit
xtapcap vref vssa sky130_fd_pr__cap_mim_m3_1 w=16 l=155
.ends slice
