* a slice's input pair as an extraction gives it: two fingers a side sharing the tail, one named from its
* tail, a dummy finger and a dummy resistor on vssa, a load in two segments, and wiring capacitors
.subckt core vdda vssa vin tap outp outn
X0 outn vin tail vssa sky130_fd_pr__nfet_01v8_lvt ad=3.48 pd=24.29 as=6.96 ps=48.58 w=24 l=1
X1 tail vin outn vssa sky130_fd_pr__nfet_01v8_lvt ad=3.48 pd=24.29 as=6.96 ps=48.58 w=24 l=1
X2 outp tap tail vssa sky130_fd_pr__nfet_01v8_lvt ad=3.48 pd=24.29 as=3.48 ps=24.29 w=24 l=1
X3 outp tap tail vssa sky130_fd_pr__nfet_01v8_lvt ad=3.48 pd=24.29 as=3.48
+ ps=24.29 w=24 l=1
X4 vssa vssa vssa vssa sky130_fd_pr__nfet_01v8_lvt ad=3.48 pd=24.29 as=3.48 ps=24.29 w=24 l=1
X5 vssa vssa vssa sky130_fd_pr__res_high_po_1p41 l=20.65
X6 vdda mid vssa sky130_fd_pr__res_high_po_1p41 l=20.65
X7 mid outp vssa sky130_fd_pr__res_high_po_1p41 l=20.65
X8 tail nbias vssa vssa sky130_fd_pr__nfet_01v8 ad=1.305 pd=9.29 as=2.61 ps=18.58 w=9 l=1
C0 outp vssa 13.5f
C1 outp tail 8.3f
.ends
