.subckt bias vdda vssa pd nbias

* pd inverter
xinvp pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn pdb pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* beta multiplier
* lvt pair of the preamp's kind and density, so gm/id and the gain track it
xmn1 n1 n1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=96 l=1 nf=4 ad=14 as=14 pd=108 ps=108
* k = 4, drawn round mn1 on one centroid between dummies, since the current moves almost one for one with k
xmn2 pg n1 ns vssa sky130_fd_pr__nfet_01v8_lvt w=384 l=1 nf=16 ad=56 as=56 pd=420 ps=420
* res_high_po like the preamp loads, so tail current times load holds over corners
xrs ns vssa vssa sky130_fd_pr__res_high_po w=1.41 l=9
* 20 uA a unit, l 1 for mirror accuracy
xmp1 n1 pg vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xmp2 pg pg vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6

* tail line
* five units for 100 uA, outside the loop, so the loop never charges the 63 tails
xmp3a nbias pg vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xmp3b nbias pg vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xmp3c nbias pg vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xmp3d nbias pg vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xmp3e nbias pg vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
* w 40 l 1, the preamp tail (w 18 l 1) mirrors 45 uA from it
xmn3 nbias nbias vssa vssa sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=6 as=6 pd=46 ps=46

* start-up
* detector: a quarter of mn1 beats the weak pull-up once the loop runs
xmdp sense pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmdn sense n1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=24 l=1 ad=7 as=7 pd=48.6 ps=48.6
* pd holds the detector low and opens the injector, so it draws nothing in power-down
xmdc sense pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsi pg sense inject vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmse inject pdb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down clamps
xmcp pg pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcn n1 pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tail line to ground fast, 63 tails of gate hang on it
xmct nbias pd vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bias
