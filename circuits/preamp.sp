* resistor-loaded preamplifier of one comparator slice
* outp rises when inp is above inn: the inp devices (side a) pull outn, the inn devices (side b) pull outp

.subckt preamp vdda vssa inp inn nbias outp outn

* pair, four fingers a side in a common centroid, row one a b b a, row two b a a b
* 24 um / 1 um fingers, 96 um2 a side for 0.8 mV pair offset, W/L 96 for weak inversion
xa1 outn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xb1 outp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xb2 outp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xa2 outn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xb3 outp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xa3 outn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xa4 outn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xb4 outp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* loads
* 1.41 um x 82.6 um for about 19.3 kohm: with the drawn wiring on each output (about 40 fF) a 28.9 kohm
* load settled too slowly at ss_cold; with 1.5 times the tail current the gain stays near 7 at ff_hot.
* four segments in series as drawn, each with its own end terms, which make 20.0 kohm in all
xloadp1 vdda loadp1 vssa sky130_fd_pr__res_high_po w=1.41 l=20.65
xloadp2 loadp1 loadp2 vssa sky130_fd_pr__res_high_po w=1.41 l=20.65
xloadp3 loadp2 loadp3 vssa sky130_fd_pr__res_high_po w=1.41 l=20.65
xloadp4 loadp3 outp vssa sky130_fd_pr__res_high_po w=1.41 l=20.65
xloadn1 vdda loadn1 vssa sky130_fd_pr__res_high_po w=1.41 l=20.65
xloadn2 loadn1 loadn2 vssa sky130_fd_pr__res_high_po w=1.41 l=20.65
xloadn3 loadn2 loadn3 vssa sky130_fd_pr__res_high_po w=1.41 l=20.65
xloadn4 loadn3 outn vssa sky130_fd_pr__res_high_po w=1.41 l=20.65

* tail
* 18 um / 1 um, 0.45 of the 40 um / 1 um bias diode, so 45 uA from its 100 uA, which keeps the output
* common mode of the 19.3 kohm loads where the 30 uA tail put it with 28.9 kohm
xtail tail nbias vssa vssa sky130_fd_pr__nfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58

.ends preamp
