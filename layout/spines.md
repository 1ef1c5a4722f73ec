# Input and clock spines

The extraction of the core is capacitance only, so the resistance of the vin and ck spines never reaches a simulation and is set here by hand. Both spines run the whole row of 1333 µm, from the refn switch to the refp switch, and are fed at the middle of the row, where their pins are placed. vin is metal4, 8 µm wide, and every slice taps it through a via3 and its own metal3 column. ck is metal5, 6 µm wide, with no metal4 below it, because on metal4 its extracted wiring load was 1.1 pF against 0.7 pF on metal5 (both without the tap capacitor). Every slice taps it through a via4 and a via3 on its ck column.

The sheet resistance of each metal is taken from the extraction section of the kit's Magic technology file (sky130A.tech, `resist (allm4)/metal4` and `resist (allm5)/metal5`), in the typical style and in the high-resistance corner style.

| spine | layer | width | feed to farthest slice column | sheet resistance | resistance |
|---|---|---|---|---|---|
| vin | metal4 | 8 µm | 599 µm (slice 1) | 47 mΩ/sq typical, 56 mΩ/sq high | 3.5 Ω typical, 4.2 Ω high |
| ck | metal5 | 6 µm | 603 µm (slice 1) | 29 mΩ/sq typical, 36 mΩ/sq high | 2.9 Ω typical, 3.6 Ω high |

The resistance is R = R_sq · L / W, with L from the pin at x = 626.75 µm to the slice 1 column (x = 27.9 µm for vin, 23.4 µm for ck), for the 19.2 µm unit pitch that the tap capacitor sets. It puts the current of the whole far half at the far end, so the real drop is lower. Both spines stay under the 5 Ω budget of the architecture, which holds the sampling skew across the row near 30 ps.

The ck spine runs over the latch rows at the bottom of the unit and vin over the ladder at the top, about 115 µm apart. A vssa rail on metal4 lies on each side of the ck spine, and two more vssa rails and the vdda and nbias rails lie between the two spines.
