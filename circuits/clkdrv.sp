.subckt clkdrv vdda vssa clk pd ck

* clock gate, ck = clk and not pd
xinvp pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn pdb pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnandpa gate clk vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnandpb gate pdb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnandna gate clk mid vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnandnb mid pdb vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tapered chain, fan-out about 5 a stage
xinv1p stage1 gate vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.2 as=1.7 pd=8 ps=12
xinv1n stage1 gate vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.5 as=0.93 pd=3.7 ps=7.2
xinv2p stage2 stage1 vdda vdda sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=10 ad=7.9 as=9.3 pd=51 ps=61
xinv2n stage2 stage1 vssa vssa sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=10 ad=2.5 as=2.9 pd=18 ps=22
* last stage for edges near 150 ps into about 1.3 pF. as drawn and extracted they rise in 110 ps at tt,
* 155 ps at ss_cold and 157 ps at ff_hot. the nfets are 1.5 um fingers, so they span as far as the pfets
* hvt pull-up, because a plain pfet of this width leaked 8.5 uA in power-down at ff_hot
xinv3p ck stage2 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=270 l=0.15 nf=54 ad=39 as=40 pd=306 ps=320
xinv3n ck stage2 vssa vssa sky130_fd_pr__nfet_01v8 w=75 l=0.15 nf=50 ad=12 as=13 pd=92 ps=95
.ends clkdrv
