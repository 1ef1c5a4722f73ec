* the flat core of core_flat.sp with one input finger named from its tail, as an extraction may name it,
* a dummy finger on vssa, and the refn switch merged into one device of 48 fingers
.subckt core vdda vssa vin refp refn pd nbias ck t1 t2 t3
X0 xladder_top pd refp refp sky130_fd_pr__pfet_01v8 ad=72 pd=538 as=72 ps=538 w=480 l=0.15
X6 refp pd xladder_top refp sky130_fd_pr__pfet_01v8 ad=72 pd=538 as=72 ps=538 w=480 l=0.15
X7 refn xladder_pdb xladder_bottom vssa sky130_fd_pr__nfet_01v8_lvt l=0.15 w=10 ad=1.5 as=1.5 pd=10.3 ps=10.3 m=48 mult=48
X9 xladder_pdb pd vdda vdda sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X40 xladder_pdb pd vssa vssa sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X41 refp xladder_resta1 vssa sky130_fd_pr__res_high_po_0p35 l=50
X42 xladder_resta1 xladder_top vssa sky130_fd_pr__res_high_po_0p35 l=50
X43 xladder_bottom xladder_restb1 vssa sky130_fd_pr__res_high_po_0p35 l=50
X44 xladder_restb1 refn vssa sky130_fd_pr__res_high_po_0p35 l=50
X1 xladder_bottom xladder_tap1 sky130_fd_pr__res_generic_po w=6 l=3.9
X2 xladder_tap1 xladder_tap1 sky130_fd_pr__res_generic_po w=6 l=3.9
X3 xladder_tap1 xladder_tap3 sky130_fd_pr__res_generic_po w=6 l=3.9
X4 xladder_tap3 xladder_top sky130_fd_pr__res_generic_po w=6 l=3.9
X5 vssa vssa sky130_fd_pr__res_generic_po w=6 l=3.9
X10 xslice3_amplifiedn vin xslice3_xpreamp_tail vssa sky130_fd_pr__nfet_01v8_lvt ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=1
X11 xslice3_xpreamp_tail xladder_tap3 xslice3_amplifiedp vssa sky130_fd_pr__nfet_01v8_lvt ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=1
X14 vssa vssa vssa vssa sky130_fd_pr__nfet_01v8_lvt ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=1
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
