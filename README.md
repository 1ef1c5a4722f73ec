# Agamo

Agamo is a 6-bit, 40 MS/s flash ADC hard macro on SKY130 for the receive channel of a wearable ultrasound bladder monitor. It sits beside the beamforming logic and is powered down between pulse-echo frames. Its main figure is no missing code at 40 MS/s over corners with offsets untrimmed, because the macro has no trim. All devices are the kit's 1.8 V devices, for an analog supply of 1.62 to 1.98 V and -20 to 85 C.

The input is compared with the 63 taps of a 64-unit res_generic_po ladder at once. Each tap holds about 8.5 pF of MIM capacitance, two capacitors stacked in one area, that keeps the moving input from dragging it through the preamplifiers' gate capacitance. In power-down both ends of the ladder open and two rest strings hold every tap near mid-scale. Each slice holds a resistor-loaded preamplifier with a common-centroid nfet_01v8_lvt pair in weak inversion, a StrongARM latch and a NAND SR latch. The ladder and the 63 slices form the drawn core. A beta multiplier with a start-up circuit biases the preamplifier tails through a tail line of its own. A bubble-suppressing fat-tree encoder, written in SystemVerilog and synthesised to sky130_fd_sc_hd, turns the thermometer code into the output code. One pin, pd, turns off the ladder, the preamplifiers, the bias and the comparator clock.

```
                  +------------------------------- core (drawn, layout/core.tcl) ------------------------------+
refp -50R- pfet --+- ladder, 64 res_generic_po units; tap k has 8.5 pF of stacked MIM to vssa               |
  switches (pd)   |  tap k --> slice k (k = 1..63): preamp -> StrongARM -> SR latch --------------------------+--> t[63:1]
refn -50R- nfet --+       ^ vin spine (metal4)      ^ ck spine (metal5)       ^ nbias (tail line)             |
                  +-------|-------------------------|-------------------------|-------------------------------+
                          vin              clk --> clock driver (drawn)    bias (drawn): beta multiplier, pd-gated
                                           pd  --> clock gate              start-up, 100 uA tail-line leg
t[63:1] --> encoder (falling-edge register, bubble suppression, fat tree, rising-edge register) --> code[5:0]
```

The core, the bias block and the clock driver are drawn, each by a Magic script of its own, and every converter bench simulates their extractions. The macro (those three and the routed encoder in one GDS and LEF) is not assembled yet.

## Ports

| port | direction | function |
|---|---|---|
| vdda, vssa | supply | analog supply 1.62 to 1.98 V, ground |
| dvdd, dvss | supply | encoder supply, ground |
| vin | in | analog input, about 0.812 to 1.288 V full scale |
| refp, refn | in | ladder ends, 1.3 V and 0.8 V references |
| clk | in | 40 MHz sample clock, dvdd levels |
| pd | in | power-down, active high, also clears the encoder registers |
| code[5:0] | out | code of the sample taken at rising clk edge n, loaded at edge n+1 |

The transistor top cell is `agamo` (circuits/agamo.sp) with ports vdda vssa vin refp refn clk pd t1 to t63. It holds `core` (circuits/core.sp: the ladder and the 63 slices, ports vdda vssa vin refp refn pd nbias ck t1 to t63), `bias`, `clkdrv` and `wires`, the estimated wiring of the nets outside the core. The encoder is `agamo_encoder` (rtl/agamo_encoder.sv). The benches place its gate netlist beside the top cell through ngspice's d_cosim and XSPICE bridges.

## Results

The figures below come from `signoff run` on the four configurations in signoff/ (agamo, core, bias and clkdrv) as `.ci/run` ran them on a fresh clone of commit 94ef992. They simulate the drawn core, bias block and clock driver extracted by Magic (capacitance only, keys `extracted` of signoff/agamo.toml), each reduced by `scripts/reduce_extraction.py` to one instance for each set of parallel fingers with the shorted dummies dropped, and the schematic of everything else (wire estimates between the blocks, kit buffers, the encoder's gate netlist in Icarus). Corners: tt is typical at 1.8 V and 27 C, ss_cold is slow at 1.62 V and -20 C with high resistance and capacitance, ff_hot is fast at 1.98 V and 85 C with low resistance and capacitance.

| row | limit | tt | ss_cold | ff_hot | bench (netlist) |
|---|---|---|---|---|---|
| ramp missing codes | 0 | 0 | 0 | 0 | ramp (extracted core) |
| ramp first and last code | 0, 63 | 0, 63 | 0, 63 | 0, 63 | ramp (extracted core) |
| ramp decreases, largest step | 0, 2 | 0, 1 | 0, 1 | 0, 1 | ramp (extracted core) |
| model missing codes, 5 samples | 0 | 0 | 0 | 0 | model (model, parameters from the extracted core) |
| model largest \|DNL\|, 5 samples | 0.9 LSB | 0.4572 | 0.4646 | 0.4662 | model (model, parameters from the extracted core) |
| model largest end-point \|INL\|, 5 samples | 1.0 LSB | 0.4884 | 0.4884 | 0.4823 | model (model, parameters from the extracted core) |
| model SNDR near Nyquist, 5 samples (stretch) | 35 dB | 35.64 to 36.11 dB | 35.74 to 36.04 dB | 35.56 to 36.19 dB | model (model, parameters from the extracted core) |
| model largest \|DNL\| without mismatch (project's row, judges the ladder fault) | 0.9 LSB | 0.0450 | | | model (model, parameters from the extracted core) |
| model against transistors, eight servo levels | 0.3 LSB | 0.0626 LSB | | | agree (model without noise, and transistors with the extracted core) |
| threshold missing codes, 5 samples | 0 | 0 | 0 | 0 | model (extracted core) |
| threshold largest \|DNL\|, 5 samples | 0.9 LSB | 0.4363 | 0.4574 | 0.4280 | model (extracted core) |
| threshold largest end-point \|INL\|, 5 samples | 1.0 LSB | 0.4944 | 0.4917 | 0.5000 | model (extracted core) |
| comparator noise, rms (project's row, an estimate from .noise) | 0.4 mV | 0.1139 mV | 0.1017 mV | 0.1307 mV | noise (schematic slice, extracted output wiring) |
| supply-ripple shift of the mid-scale transition | 3.7 mV | 0.7170 mV | 0.7170 mV | 0.7170 mV | ripple (extracted core) |
| wake settle, from the settled power-down | 500 ns | 194.9 ns | 169.9 ns | 194.9 ns | wake (extracted core) |
| power-down current | 10 uA | | | 3.815 uA | powerdown (extracted core) |
| active power | 10 mW | 6.9016 mW | | | power (extracted core) |
| bias start-up | 500 ns | 108.25 ns | 147.85 ns | 87.38 ns | startup (extracted bias block, schematic ladder and 63 preamps, tail line loaded as extracted) |
| SNDR, 3.125 MHz sine, 64 samples (project's row) | 35 dB | 37.5 dB | | | sine_3mhz (extracted core) |
| encoder bench failures | 0 | 0 | | | logic (Icarus, no corner) |
| encoder unknown outputs after reset | 0 | 0 | | | logic (Icarus, no corner) |
| encoder setup and hold slack, slow and fast with 5% derate | 0 ns | 3.493 ns, 0.349 ns | | | flow (routed encoder, a 1240 x 43.52 um strip) |
| encoder routing and DRC violations | 0 | 0 | | | flow (routed encoder) |
| staircase thermometer errors | 0 | 0 | 0 | 0 | staircase, `signoff run signoff/core.toml` (extracted core alone) |
| bias block alone, start-up from a supply ramp and a pd release | 500 ns | 104.24 ns | 143.79 ns | 82.96 ns | startup, `signoff run signoff/bias.toml` (extracted bias block, 63 tail gates) |
| clock driver gating errors, 40 periods | 0 | 0 | 0 | 0 | gating, `signoff run signoff/clkdrv.toml` (extracted clock driver, the core's ck load) |

The specification holds ramp missing codes and active power at tt alone and power-down current at ff_hot alone. The ramp runs at every corner for its other rows, so its missing codes are shown there too, and the empty cells were not run. The three threshold rows, the model's DNL without mismatch, the comparator noise and the 3.125 MHz sine are the project's own rows. The transistor figures are noiseless, since ngspice's devices are silent in a transient, and the model's rows hold the comparator's noise as an estimate from .noise. A full-scale sine through an ideal 6-bit quantiser gives about 37.9 dB (6.02 N + 1.76 dB, `tests/test_sndr.py` on a long record). The model's SNDR near Nyquist is a stretch row of the specification, met in all 15 runs since the second tap capacitor was stacked over the first. The wake row starts from the settled power-down, in which the ladder rests at mid-scale, and the project's wake runs from a power-down of 2 us at codes 5, 32 and 58 settled within 205 ns at three corners (doc/wake.rst). The core's, the bias block's and the clock driver's DRC, LVS and extraction pass in their own configurations, and the via left out of each fails its LVS as it must.

doc/datasheet.rst gives the margins, what an integrator needs to connect the macro (input capacitance and kickback, reference and supply currents, dvdd, timing at the pins and pd, area), the comparator thresholds, the model's parameters and its comparison with the transistors, the noise estimate, the supply-ripple leads, the transition levels, the block benches and the drawn core.

### Open items

signoff/pending holds every row and part that is not met or not built yet, and every run prints it:

- From a power-down of only 2 us at ss_cold, with the input at the nominal centre of code 32, mismatch sample 2 settled 529.9 ns after release and sample 4 254.9 ns, because the taps still sit about 10 mV above their rest then (doc/wake.rst). The wake row, which starts from the settled power-down, holds under the same samples. This is a listed miss of the project's configuration benches/wake.toml, outside CI (wake:spec:wake_code32_mismatch).
- The macro is not assembled: no GDS or LEF holds the core, the bias block, the clock driver and the routed encoder together, and its configuration with the locked row macro_codes is not built (macro).
- Two rows of the project's block configuration (benches/blocks/blocks.toml, outside CI, schematic) are listed misses: the slice offset sigma of 1.17 mV at ff_hot against its own 1.1 mV line, and the StrongARM offset sigma of 3.04 and 3.09 mV at tt and ss_cold against its own 3 mV line (agamo_blocks:spec:slice_offset_sigma, agamo_blocks:spec:strongarm_offset_sigma). The converter's threshold and model rows hold with them.

## Use

The project needs the sign-off command `signoff`, which is installed on this machine and is not part of the project. Only a run whose last line is SIGNOFF PASS is signed off.

On a fresh machine, from the root of the checkout, these two commands do all the set-up (each installs the Python packages that the project imports, pytest and NumPy, builds what it needs and runs):

| command | what it does |
|---|---|
| `make ramp` | builds the encoder netlist and the core's layout and extraction, and runs the converter's 128-conversion ramp at tt |
| `make test` | builds everything, runs the unit tests, then `signoff run` on each configuration in signoff/, prints each bench's CPU time and signoff/pending |

Other targets, outside CI:

| command | what it does |
|---|---|
| `make layout`, `make reduced`, `make layout-picture` | draws the core, the bias block and the clock driver in Magic, extracts them and writes the reduced netlists that the benches simulate, draws doc/*_layout*.png |
| `make servo-levels` | locates eight transition levels on the transistors at tt with the servo |
| `make encoder-flow`, `make encoder-bench` | the encoder through the stock OpenROAD flow, timed at the slow and fast corners, and the encoder's logic bench and reset test as the sign-off runs them |
| `make encoder-integration` | after `make encoder-flow`: the routed encoder's slacks at more liberty corners and lower supplies, its clk-to-code and pd-to-code delays, and its dvdd current in each mode from the liberty power model |
| `make model-compare` | the transistor sines at three corners against the model, code by code, into doc/model_compare.rst |
| `make datasheet-plots` | the datasheet's plots from the last sign-off run and `make model-compare` (needs matplotlib) |
| `make step-check STEP_CORNER=C` | the ramp codes and servo levels at corner C with the benches' step control against a 250 ps cap and trtol 1 |

`signoff sim benches/blocks/blocks.toml BENCH --corner C` runs a block bench, and `signoff sim benches/crossings.toml BENCH --corner C` one at the crossing corners. `.ci/run` installs pytest and NumPy, checks that the machine's tools are there, calls `make test`, and prints CI's wall and CPU time.

## CPU time

Every transient states its maximum step: 1 ns in the converter benches and 50 ps in the model bench's slice runs, whose decisions lie near the latch's balance. The converter decks keep ngspice's default trtol of 7, which the XSPICE bridges would lower to 1, with `set xtrtol=7`. `make step-check` compares that with a 250 ps cap and trtol 1: at tt the 128 ramp codes were equal and the eight servo levels within 0.0001 LSB, and at ss_cold the codes were equal and the levels within 0.0022 LSB (`make step-check STEP_CORNER=ss_cold` on the code of commit 951776d, extracted core, 7.3 and 10.1 CPU minutes for the benches' runs against 14.5 and 18.4 for the fine ones), so the 1 ns cap stands at both corners.

`make test` prints each bench's CPU time from its logs (`scripts/cpu_report.py`: ngspice's analysis time of a deck bench, the printed CPU of a command bench), and `.ci/run` prints the CPU time of the whole CI. CPU time of each bench in `.ci/run` on a fresh clone of commit 94ef992 (8 cores, the four configurations at once, every bench's runs at once as signoff schedules them):

| bench | runs | CPU minutes | budget |
|---|---|---|---|
| ramp | 3 corners | 24.8 (8.3 a corner) | 6 a corner |
| ripple | 3 corners, 2 ngspice runs each | 23.4 (7.8 a corner) | 10 a corner |
| model (block benches, noise and model) | 3 corners x 5 samples, and tt without mismatch | 32.0 (2.0 a run) | 2 a run |
| agree | tt | 7.7 | |
| sine_3mhz | tt | 3.4 | |
| wake | 3 corners | 4.9 (1.6 a corner) | 3 a corner |
| power | tt | 2.3 | |
| powerdown | ff_hot | 0.7 | |
| startup | 3 corners | 1.5 | |
| noise | 3 corners | 0.1 | |
| flow | no corner | 1.6 (2.2 as a strip, commit 2aac4f8) | |
| logic | Icarus | not logged (seconds) | |
| staircase (signoff/core.toml) | 3 corners | 12.0 (4.0 a corner) | 4 a corner |
| startup (signoff/bias.toml) | 3 corners | 0.1 | |
| gating (signoff/clkdrv.toml) | 3 corners | 1.6 | |
| all benches | | 116.0 | |

The whole of `.ci/run` took 125.0 CPU minutes (7356 s user and 143 s system, from `/usr/bin/time`) and 1472 s of wall time on 8 cores. It meets the specification's aim of 30 minutes (1800 s) of wall time, by 328 s, the budget of 150 CPU minutes, and the plan's 130 CPU minutes for the converter's configurations, by 5.0 minutes. The latest run, of commit 7bc4d33 on a fresh clone with an empty HOME, missed both: 3206 s of wall time and 252.0 CPU minutes (248m58s user and 3m03s system, from bash's times). Its benches are those of commit 8ba192b, whose run took 1654 s, and each took 1.6 to 3.3 times its CPU time in the table above (226.3 CPU minutes of benches against 116.0, the ramp 46.2 against 24.8, the encoder's OpenROAD flow 5.0 against 2.2), and the converter's start-up deck alone at tt on the otherwise idle machine (`signoff sim signoff/agamo.toml startup --corner tt` on the clean clone) took 85 s of analysis, against about 30 s a corner in the table's run. A slowdown of the same size in ngspice and in OpenROAD points to the machine rather than the benches; its cause was not found, and no bench was changed for it. `make test` starts the four configurations at once: the converter's rows and faults took most of the wall time (its faults 247 s), and the core's checks and staircase and the two blocks' configurations ran beside them. The run of commit 2aac4f8, with the encoder routed as a strip under the core (its flow 2.2 CPU minutes), took 1465 s and 121.9 CPU minutes and gave the same figures for every other row. The run of commit 7c18b1a, with two configurations and the bias block and the clock driver as schematics, took 1728 s and 137.0 CPU minutes, and the run of commit 76e8c16 took 1566 s and 121.4 CPU minutes. The same benches moved by up to 10% between these runs (the ramp from 9.0 to 8.3 CPU minutes a corner, the ripple from 8.9 to 7.8). The CPU time of a run grows with the machine's load: the ramp deck of this design took 406 and 413 s of analysis at ss_cold and ff_hot with six runs at once on the same machine (``signoff sim`` outside CI), against about 496 s a corner in this CI run. The ramp is over its budget in every run. With the tap capacitors and the extracted wiring, most of the ramp's time points fall on the 63 latches' decisions at every clock edge, and the settings that would have saved more (trtol 14, device bypass) moved codes or levels (doc/failures.rst).

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE; core.sp, ladder.sp, wires.sp and agamo.sp are typed out by scripts/netlists.py |
| layout/ | Magic scripts of the core, the bias block and the clock driver (core.tcl, bias.tcl, clkdrv.tcl) with their drawing primitives (primitives.tcl), notes on the spines, the bias block's ports and the clock driver's straps, picture.py |
| rtl/ | encoder RTL and its co-simulation wrapper |
| model/ | real-number model of the converter and its two Icarus benches (servo, sine) |
| flow/ | configuration, constraints and timing script of the encoder's OpenROAD flow |
| servo/ | servo loop (SystemVerilog), the instrument that measures transition levels |
| agamo_measure/ | Python measurement package (code files, DNL and INL, ramp figures, ripple shift, sine fit and spectrum, tap drag, lags and delays, noise, netlist reading for the threshold bench) |
| benches/ | ngspice benches with their post scripts; benches/blocks/ holds block benches and their configuration, benches/crossings.toml the crossing corners |
| scripts/ | netlist generator, reduction of the extracted core, step check, CPU report, encoder synthesis and flow scripts, model comparison, datasheet plots |
| tests/ | unit tests, test inputs (tests/cases/) and planted faults (tests/faults/) |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet, design review table, design failures, crossing runs, model comparison, plots and layout pictures |
