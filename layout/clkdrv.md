# Clock driver layout

The clock driver of circuits/clkdrv.sp is drawn by layout/clkdrv.tcl as one row, 41.80 µm wide and 11.90 µm high (497 µm²). From left to right it holds the pd inverter, the NAND gate and the three inverters of the taper, with every nfet along the bottom and every pfet along the top. Each stage takes its input on a first-metal column at its left and joins its drains on second metal at its right, where the next stage's column picks them up. The last stage's 54 pfet fingers and 50 nfet fingers run along the ck plate, and the ck edge leaves from the right end. The taper's nfets are drawn as 1.5 µm fingers (the last stage's 75 µm as 50 of them, not 15 of 5 µm), so that they span the same length as their pfets. A row of substrate taps runs under the vssa strap and a row of n-well taps under the vdda strap.

## Ports

| Port | Layer | Place |
|---|---|---|
| vdda | metal4 | strap along the top edge, whole width |
| vssa | metal4 | strap along the bottom edge, whole width |
| clk | metal3 | left edge, y = 6.0 to 6.4 µm |
| pd | metal2 | left edge, y = 4.8 to 5.2 µm |
| ck | metal5 | right edge, 2.02 µm wide, y = 2.98 to 7.22 µm |

## Straps

The rails are straps of metal3 and metal4, joined by via3 arrays, over the whole width of the cell, so that the macro can feed them from either end. The ck plate is built the same way over the last stage and reaches the metal5 port through two via4 cuts. The resistance is R = R_sq · L / W with the sheet resistance of metal3 and metal4 from the extraction section of the kit's Magic technology file (47 mΩ/sq each in the typical style, 56 mΩ/sq in the high-resistance style), the two layers in parallel.

| Strap | Width | Length | Resistance per µm, typical | End to end, typical | End to end, high |
|---|---|---|---|---|---|
| vdda | 4.05 µm | 41.80 µm | 5.8 mΩ | 0.24 Ω | 0.29 Ω |
| vssa | 2.30 µm | 41.80 µm | 10.2 mΩ | 0.43 Ω | 0.51 Ω |
| ck | 4.50 µm | 27.36 µm | 5.2 mΩ | 0.14 Ω | 0.17 Ω |

The currents are those that the gating testbench (benches/gating.sp) prints for the extracted driver into the core's ck load at 40 MHz. The peak is the largest over the 30 periods with pd low, and the average and RMS values are taken over the same periods.

| Corner | vdda peak | vssa peak | Average | vdda RMS | vssa RMS |
|---|---|---|---|---|---|
| tt | 19.8 mA | 27.4 mA | 166 µA | 1.37 mA | 1.67 mA |
| ss_cold | 11.5 mA | 19.6 mA | 144 µA | 0.99 mA | 1.32 mA |
| ff_hot | 17.1 mA | 34.5 mA | 192 µA | 1.41 mA | 2.01 mA |

The width is set by the drop at the peak, because electromigration leaves a wide margin. The kit allows 6.8 mA/µm average and 14.9 mA/µm RMS in metal3 and metal4 (technology LEF, 90 °C), so one layer of the vssa strap alone may carry 15.6 mA average and 34 mA RMS. With the 34.5 mA peak of ff_hot drawn evenly along the last stage (x = 14.6 to 40.6 µm), the vssa strap drops 5.0 mV when it is fed at its right end and 9.7 mV when it is fed at its left end, at typical resistance. The vdda strap drops at most 3.2 mV, at the 19.8 mA peak of tt. Every source strip of the last stage reaches its rail through via1 and via2 cuts of its own, which carry under 10 µA each on average against the kit's 0.29 mA (via1) and 0.48 mA (via2), and each via4 cut of ck carries about 0.1 mA on average against 2.49 mA.
