# Bias block layout

The bias block of circuits/bias.sp is drawn by layout/bias.tcl as one cell, `bias`, of 42.28 µm × 49.80 µm. From the bottom up it holds the start-up detector, the injector, the pd inverter and the clamps, then the nfet row of the beta multiplier, then the pfet row with the tail-line diode mn3 and the resistor xrs on its right.

The nfet row holds mn1 and mn2 as ten units of two 24 µm / 1 µm fingers round a shared drain, in the order k k a k k k k a k k (a for mn1, k for mn2), so that both have their centroid at the same point. The detector mdn follows on the right, and an lvt dummy finger closes each end. The pfet row holds mp1, mp2 and the five legs mp3a to mp3e as seven units of two 10 µm / 1 µm fingers, in the order c c mp1 c mp2 c c (c for a leg), between two dummy fingers. Each 20 µm pfet of the schematic is therefore two fingers in parallel, which LVS merges. Every unit has a diffusion of its own, so all units see the same diffusion edges. The resistor lies between two dummy bars of its own size. Every dummy has all its terminals on vssa, or on vdda for the pfets, so LVS drops it.

Substrate taps run along the bottom and the top of the nfet row, because the row is 40 µm long and taps at its ends alone would leave its middle out of the kit's latch-up reach. The pfet row's n-well is tapped along its top, and the small pfets of the start-up have an n-well and a tap of their own.

Nets run on metal2 tracks across each row and join on metal3 columns. Metal4 carries only the two rails, so it is free between them, and metal5 is free over the whole cell.

## Ports

Coordinates are from the lower left corner of the cell.

| Port | Layer | Place |
|---|---|---|
| vdda | metal4 | rail along the top edge, y from 47.80 to 49.80 µm |
| vssa | metal4 | rail along the bottom edge, y from 0 to 2.00 µm |
| pd | metal2 | left edge, x from 0 to 1.00 µm, y from 0.435 to 0.815 µm |
| nbias | metal3 | right edge, x from 41.57 to 41.99 µm, y from 39.125 to 43.425 µm |
