* the flat core of core_flat.sp without the refn switch, unit 1 on refn
.subckt core vdda vssa vin refp refn pd nbias ck t1 t2 t3
X0 xladder_top pd refp refp sky130_fd_pr__pfet_01v8 ad=72 pd=538 as=72 ps=538 w=480 l=0.15
X6 refp pd xladder_top refp sky130_fd_pr__pfet_01v8 ad=72 pd=538 as=72 ps=538 w=480 l=0.15
X1 refn xladder_tap1 sky130_fd_pr__res_generic_po w=6 l=3.9
X2 xladder_tap1 xladder_tap1 sky130_fd_pr__res_generic_po w=6 l=3.9
X3 xladder_tap1 xladder_tap3 sky130_fd_pr__res_generic_po w=6 l=3.9
X4 xladder_tap3 xladder_top sky130_fd_pr__res_generic_po w=6 l=3.9
X5 vssa vssa sky130_fd_pr__res_generic_po w=6 l=3.9
X10 xslice3_amplifiedn vin xslice3_xpreamp_tail vssa sky130_fd_pr__nfet_01v8_lvt ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=1
X11 xslice3_amplifiedp xladder_tap3 xslice3_xpreamp_tail vssa sky130_fd_pr__nfet_01v8_lvt ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=1
X12 vdda xslice3_amplifiedp vssa sky130_fd_pr__res_high_po w=1.41 l=124
X13 vdda xslice3_amplifiedn vssa sky130_fd_pr__res_high_po w=1.41 l=124
X20 xslice2_amplifiedn vin xslice2_xpreamp_tail vssa sky130_fd_pr__nfet_01v8_lvt ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=1
X21 xslice2_amplifiedp xladder_tap1 xslice2_xpreamp_tail vssa sky130_fd_pr__nfet_01v8_lvt ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=1
X22 vdda xslice2_amplifiedp vssa sky130_fd_pr__res_high_po w=1.41 l=124
X23 vdda xslice2_amplifiedn vssa sky130_fd_pr__res_high_po w=1.41 l=124
X30 xslice1_amplifiedn vin xslice1_xpreamp_tail vssa sky130_fd_pr__nfet_01v8_lvt ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=1
X31 xslice1_amplifiedp xladder_tap1 xslice1_xpreamp_tail vssa sky130_fd_pr__nfet_01v8_lvt ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=1
X32 vdda xslice1_amplifiedp vssa sky130_fd_pr__res_high_po w=1.41 l=124
X33 vdda xslice1_amplifiedn vssa sky130_fd_pr__res_high_po w=1.41 l=124
C0 xslice1_amplifiedp vssa 12.5f
C1 vin vssa 3.1f
.ends
