* three-slice core in the schematic's hierarchy, for the preamp output search; segment 2 of the
* outp load is named from its far end, and outn's first segment comes first
.subckt ladder vdda vssa refp refn pd tap1 tap2 tap3
xswitch top pd refp refp sky130_fd_pr__pfet_01v8 w=480 l=0.15 nf=48
xswitchn bottom pdb refn vssa sky130_fd_pr__nfet_01v8_lvt w=480 l=0.15 nf=48
xinvp pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15
xinvn pdb pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
xresta1 refp resta1 vssa sky130_fd_pr__res_high_po w=0.35 l=50
xresta2 resta1 top vssa sky130_fd_pr__res_high_po w=0.35 l=50
xrestb1 bottom restb1 vssa sky130_fd_pr__res_high_po w=0.35 l=50
xrestb2 restb1 refn vssa sky130_fd_pr__res_high_po w=0.35 l=50
xunit1 bottom tap1 sky130_fd_pr__res_generic_po w=6 l=3.9
xunit2 tap1 tap2 sky130_fd_pr__res_generic_po w=6 l=3.9
xunit3 tap2 tap3 sky130_fd_pr__res_generic_po w=6 l=3.9
xunit4 tap3 top sky130_fd_pr__res_generic_po w=6 l=3.9
.ends ladder

.subckt preamp vdda vssa inp inn nbias outp outn
xa1 outn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xb1 outp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xb2 outp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xa2 outn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadn1 vdda loadn1 vssa sky130_fd_pr__res_high_po w=1.41 l=20.65
xloadp1 vdda loadp1 vssa sky130_fd_pr__res_high_po w=1.41 l=20.65
xloadp2 loadp2 loadp1 vssa sky130_fd_pr__res_high_po w=1.41 l=20.65
xloadp3 loadp2 loadp3 vssa sky130_fd_pr__res_high_po w=1.41 l=20.65
xloadp4 loadp3 outp vssa sky130_fd_pr__res_high_po w=1.41 l=20.65
xloadn2 loadn1 loadn2 vssa sky130_fd_pr__res_high_po w=1.41 l=20.65
xloadn3 loadn2 loadn3 vssa sky130_fd_pr__res_high_po w=1.41 l=20.65
xloadn4 loadn3 outn vssa sky130_fd_pr__res_high_po w=1.41 l=20.65
xtail tail nbias vssa vssa sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends preamp

.subckt slice vdda vssa vin vref nbias ck t
xpreamp vdda vssa vin vref nbias amplifiedp amplifiedn preamp
.ends slice

.subckt core vdda vssa vin refp refn pd nbias ck t1 t2 t3
xladder vdda vssa refp refn pd tap1 tap2 tap3 ladder
xslice3 vdda vssa vin tap3 nbias ck t3 slice
xslice1 vdda vssa vin tap1 nbias ck t1 slice
xslice2 vdda vssa vin tap2 nbias
+ ck t2 slice
.ends core
