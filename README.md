# Agamo

Agamo is a 6-bit, 40 MS/s flash ADC hard macro on SKY130 for the receive channel of a wearable ultrasound bladder monitor. It sits beside the beamforming logic and is powered down between pulse-echo frames. Its main figure is no missing code at 40 MS/s over corners with offsets untrimmed, because the macro has no trim. All devices are the kit's 1.8 V devices, for an analog supply of 1.62 to 1.98 V and -20 to 85 C.

The input is compared with the 63 taps of a 64-unit res_generic_po ladder at once. Each tap holds a 5 pF MIM capacitor that keeps the moving input from dragging it through the preamplifiers' gate capacitance. Each slice holds a resistor-loaded preamplifier with a common-centroid nfet_01v8_lvt pair in weak inversion, a StrongARM latch and a NAND SR latch. The ladder and the 63 slices form the drawn core. A beta multiplier with a start-up circuit biases the preamplifier tails through a tail line of its own. A bubble-suppressing fat-tree encoder, written in SystemVerilog and synthesised to sky130_fd_sc_hd, turns the thermometer code into the output code. One pin, pd, turns off the ladder, the preamplifiers, the bias and the comparator clock.

```
                  +------------------------------- core (drawn, layout/core.tcl) ------------------------------+
refp -50R- pfet --+- ladder, 64 res_generic_po units; tap k has a 5 pF MIM capacitor to vssa                  |
  switch (pd)     |  tap k --> slice k (k = 1..63): preamp -> StrongARM -> SR latch --------------------------+--> t[63:1]
refn -50R---------+       ^ vin spine (metal4)      ^ ck spine (metal5)       ^ nbias (tail line)             |
                  +-------|-------------------------|-------------------------|-------------------------------+
                          vin              clk --> clock driver            bias: beta multiplier with a pd-gated
                                           pd  --> clock gate              start-up and a 100 uA tail-line leg
t[63:1] --> encoder (falling-edge register, bubble suppression, fat tree, rising-edge register) --> code[5:0]
```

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

The converter's figures below come from `signoff run signoff/agamo.toml` as `.ci/run` ran it on a fresh clone of commit 10c12aa (the run of commit 56bdebe gave the same figures). It simulates the drawn core extracted by Magic (capacitance only, key `extracted` of signoff/agamo.toml), reduced by `scripts/reduce_core.py` to one instance for each set of parallel fingers with the shorted dummies dropped, and the schematic of everything outside the core (bias, clock driver, wire estimates, kit buffers, the encoder's gate netlist in Icarus). Corners: tt is typical at 1.8 V and 27 C, ss_cold is slow at 1.62 V and -20 C with high resistance and capacitance, ff_hot is fast at 1.98 V and 85 C with low resistance and capacitance. doc/datasheet.rst gives the same figures with their margins.

| row | limit | tt | ss_cold | ff_hot | bench (netlist) |
|---|---|---|---|---|---|
| ramp missing codes | 0 | 0 | 0 | 0 | ramp (extracted core) |
| ramp first and last code | 0, 63 | 0, 63 | 0, 63 | 0, 63 | ramp (extracted core) |
| ramp decreases, largest step | 0, 2 | 0, 1 | 0, 1 | 0, 1 | ramp (extracted core) |
| model missing codes, 5 samples | 0 | 0 | 0 | 0 | model (model, parameters from the extracted core) |
| model largest \|DNL\|, 5 samples | 0.9 LSB | 0.5596 | 0.5691 | 0.5257 | model (model, parameters from the extracted core) |
| model largest end-point \|INL\|, 5 samples | 1.0 LSB | 0.4810 | 0.4902 | 0.4828 | model (model, parameters from the extracted core) |
| model SNDR near Nyquist, 5 samples (stretch) | 35 dB | 34.66 to 35.05 dB | 35.16 to 35.49 dB | 34.11 to 34.55 dB | model (model, parameters from the extracted core) |
| model largest \|DNL\| without mismatch (project's row, judges the ladder fault) | 0.9 LSB | 0.0155 | | | model (model, parameters from the extracted core) |
| model against transistors, eight servo levels | 0.3 LSB | 0.0667 LSB | | | agree (model, and transistors with the extracted core) |
| threshold missing codes, 5 samples | 0 | 0 | 0 | 0 | model (extracted core) |
| threshold largest \|DNL\|, 5 samples | 0.9 LSB | 0.5394 | 0.5514 | 0.5355 | model (extracted core) |
| threshold largest end-point \|INL\|, 5 samples | 1.0 LSB | 0.4750 | 0.4881 | 0.4966 | model (extracted core) |
| supply-ripple shift of the mid-scale transition | 3.7 mV | 0.7170 mV | 0.7170 mV | 0.7705 mV | ripple (extracted core) |
| wake settle | 500 ns | 379.9 ns | 454.9 ns | 329.9 ns | wake (extracted core) |
| power-down current | 10 uA | | | 5.834 uA | powerdown (extracted core) |
| active power | 10 mW | 6.8653 mW | | | power (extracted core) |
| bias start-up | 500 ns | 89.61 ns | 119.73 ns | 73.28 ns | startup (schematic: bias, ladder and the 63 preamps on the tail line) |
| SNDR, 3.125 MHz sine, 64 samples (project's row) | 35 dB | 36.7 dB | | | sine_3mhz (extracted core) |
| encoder bench failures | 0 | 0 | | | logic (Icarus, no corner) |
| encoder unknown outputs after reset | 0 | 0 | | | logic (Icarus, no corner) |
| encoder setup and hold slack, slow and fast with 5% derate | 0 ns | 3.426 ns, 0.318 ns | | | flow (routed encoder) |
| encoder routing and DRC violations | 0 | 0 | | | flow (routed encoder) |
| staircase thermometer errors | 0 | 0 | 0 | 0 | staircase, `signoff run signoff/core.toml` (extracted core alone) |

The specification holds ramp missing codes and active power at tt alone and power-down current at ff_hot alone; the ramp runs at every corner for its other rows, so its missing codes are shown there too, and the empty cells were not run. The three threshold rows, the model's DNL without mismatch and the 3.125 MHz sine row are the project's own. A full-scale sine through an ideal 6-bit quantiser gives about 37.9 dB (6.02 N + 1.76 dB, `tests/test_sndr.py` on a long record). The model's SNDR near Nyquist is a stretch row of the specification and is missed: it is printed, gates nothing, and stands in signoff/pending. The core's DRC, LVS and extraction pass in `signoff run signoff/core.toml` (SIGNOFF PASS), and the tap-via fault fails its LVS as it must.

### Comparator thresholds, mismatch

`benches/model.py` finds the 63 thresholds of one mismatch sample on the extracted core, biased by the bias block with the clock driver holding every comparator in reset: a slow transient ramp of vin up and down across the ladder (0.2 mV/ns) gives each preamp's crossing, and a bisection of short transients of 63 StrongARM and SR latch cells (four steps over 16 mV either way) gives each latch's offset, referred to the input by that preamp's gain. The latch cells are a deck of their own behind stand-ins for the preamps. They share the sample's seed but not the devices of the core's latches, so each latch offset is a draw of the same statistics, not the offset of that slice's own latch. Offsets are measured against the taps that the ladder's resistance scale and switch resistance give. Five fixed-seed samples at each corner, `signoff run signoff/agamo.toml` (rows thresholds_missing_codes, thresholds_dnl, thresholds_inl):

| corner | input-referred offset sigma, per sample | pooled sigma | worst offset of any slice | latch offset sigma (at the latch) | lowest preamp gain |
|---|---|---|---|---|---|
| tt | 0.755 to 1.033 mV | 0.92 mV | 2.85 mV | 2.54 to 3.02 mV | 8.90 |
| ss_cold | 0.769 to 1.052 mV | 0.93 mV | 2.90 mV | 2.54 to 3.04 mV | 8.00 |
| ff_hot | 0.758 to 1.030 mV | 0.92 mV | 2.82 mV | 2.57 to 3.21 mV | 9.57 |

The pooled sigma is the root mean square of the five samples' sigmas. The same bench then runs the model, and one run of it took 70 to 95 CPU seconds in the CI run.

### Real-number model

model/agamo_model.sv models the converter for the records that are too long for the transistors, as the datasheet describes: the ladder from its resistance scale and switch resistance, each comparator with its offset against the model's own tap, a hysteresis common to all from one slice, and a delay of its own (the one slice's delay moved by that slice's lag from the mean, timed in fast ramps against its own tap), the taps' drag by the moving input as the ladder's first six modes, and the encoder RTL itself. `benches/model.py` measures every parameter on the extracted core at the same corner and mismatch sample and runs the model in Icarus: the servo over all 63 codes for missing codes, DNL and INL, and a coherent sine of 1857/4096 of the clock (18.13 MHz) for the SNDR by FFT. The agreement bench (`benches/agree.py`, tt) locates eight levels with the servo on the model and on the transistor converter, with 8 updates each (0.028 LSB).

Parameters found by the model bench in the CI run, ranges over the five samples of each corner:

| corner | resistance scale s, switch | slice delay rising / falling | spread of the 63 lags | delays tau_k | hysteresis | drag above / below a tap | tap capacitance, share width (misfit) | best-straight-line INL | SFDR |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.007 to 1.012, 12.0 ohm | 0.87 to 0.95 / 0.92 to 1.03 ns | 220 to 254 ps | 0.86 to 1.15 ns | 0.005 to 0.21 mV | 0.043 to 0.044 / 0.009 to 0.010 | 5.3 pF, 40 mV (0.72 to 0.74 mV) | 0.27 to 0.40 LSB | 41.7 to 42.3 dB |
| ss_cold | 1.120 to 1.125, 15.3 ohm | 0.90 to 0.98 / 0.97 to 1.10 ns | 246 to 283 ps | 0.89 to 1.23 ns | 0.007 to 0.21 mV | 0.034 to 0.035 / 0.008 | 5.9 pF, 25 mV (0.65 to 0.68 mV) | 0.27 to 0.38 LSB | 42.8 to 44.1 dB |
| ff_hot | 0.924 to 0.929, 9.9 ohm | 0.67 to 0.76 / 0.71 to 0.81 ns | 170 to 219 ps | 0.68 to 0.92 ns | 0.005 mV | 0.050 to 0.053 / 0.012 to 0.015 | 4.7 to 4.8 pF, 50 to 55 mV (0.78 to 0.79 mV) | 0.26 to 0.39 LSB | 40.2 to 41.3 dB |

The slice delay is counted from the clk pin's edge. The lags of slices 8 to 57 lie within about 60 ps of each other, and the end slices, whose preamps leave saturation as the fast ramps pass their taps, make up the rest of the spread. The hysteresis is at most about one step of the slice's slow ramp (0.2 mV) at every corner, so the ramp resolves none.

The transistor sines on the extracted core were compared with the model, its parameters from the same extraction, code by code at three corners without mismatch (`make model-compare` on commit 56bdebe, doc/model_compare.rst, outside CI). The counts below are after a common shift of the model's sampling instants, fitted at each corner and frequency (-0.40 to -1.56 ns), which stands for the kit buffer on clk and the input's 50 ohm into the whole array. At 3.125 MHz one to three of 64 codes differ, by one, and the model's SNDR is within 0.12 dB of the transistors'. Near Nyquist 26 to 29 of 64 codes differ by one or two, and the model's 64-code SNDR is 34.86 to 36.09 dB against 35.01 to 36.63 dB on the transistors, so the model does not hold every dynamic error of the slices there. Without the shift, 22 to 39 codes differ at 3.125 MHz and 53 to 59 near Nyquist. The same run gives the model's 4096-code SNDR near Nyquist with both drags of the taps set to zero: 36.99, 37.31 and 36.72 dB at tt, ss_cold and ff_hot against 35.10, 35.65 and 34.53 dB with them, so the drag costs the model 1.7 to 2.2 dB there. Before the taps' drag was modelled, 11 to 17 codes differed at 3.125 MHz and the model's 64-code SNDR near Nyquist was 2.3 to 2.4 dB higher than the transistors' at tt and ff_hot (doc/failures.rst).

### Encoder layout

The encoder goes through the stock OpenROAD flow (`make encoder-flow`: scripts/encoder_flow.py with flow/encoder/config.mk and constraint.sdc) on sky130_fd_sc_hd at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners, and is timed on the routed design with a 5% derate, one corner at a time (flow/encoder/timing.tcl). The constraints take the 25 ns clock, therm arriving 0.5 to 3.0 ns after the rising edge (the slice bench gives 0.80 to 1.63 ns), code read 5 ns before the next rising edge of the beamforming logic, and pd as asynchronous with a 5 ns bound on its spread to the registers.

| corner | setup slack | hold slack |
|---|---|---|
| slow (ss_100C_1v60, maximum RC) | 3.426 ns (pd to the clear pins of the therm registers) | 1.903 ns (code outputs) |
| fast (ff_n40C_1v95, minimum RC) | 4.346 ns (pd to the same pins) | 0.318 ns (code outputs) |

Figures of the flow bench in the clean-clone CI run of commit a3c05b0 (routed gate netlist of the encoder with extracted wiring RC). The routed encoder has 386 cells besides the tap and fill cells (69 flip-flops) on a 100 x 100 um die, no routing or DRC violation and no antenna violation. The flow took 2.0 CPU minutes.

### Supply ripple

The ripple figure is the largest distance of the four phase levels from the level located without ripple, over supply edges 0.5, 1, 2, 4 and 12 ns ahead of a sampling edge at the clk pin (`signoff sim signoff/agamo.toml ripple --corner tt,ss_cold,ff_hot`, extracted core; each search's levels move last by 0.032 LSB, 0.24 mV).

| corner | 0.5 ns | 1 ns | 2 ns | 4 ns | 12 ns | CPU, reference and rippled runs |
|---|---|---|---|---|---|---|
| tt | 0.568 mV | 0.717 mV | 0.717 mV | 0.235 mV | 0.086 mV | 1.91 + 7.50 min |
| ss_cold | 0.568 mV | 0.717 mV | 0.235 mV | 0.235 mV | 0.086 mV | 1.95 + 7.56 min |
| ff_hot | 0.717 mV | 0.770 mV | 0.717 mV | 0.235 mV | 0.235 mV | 1.91 + 7.51 min |

### Transition levels on transistors

Eight levels located by the servo at tt on the extracted core (`signoff sim signoff/agamo.toml servo_levels --corner tt`, the bench of `make servo-levels`). The end-point LSB between codes 4 and 60 is 7.400 mV and the largest end-point INL of the eight is +0.016 LSB at code 36. The run took 11.05 CPU minutes; it is outside CI.

| code | 4 | 12 | 20 | 28 | 36 | 44 | 52 | 60 |
|---|---|---|---|---|---|---|---|---|
| level (V) | 0.84148 | 0.90068 | 0.95992 | 1.01914 | 1.07839 | 1.13747 | 1.19670 | 1.25587 |

### Preamplifier gain and bandwidth

From `signoff sim benches/blocks/blocks.toml preamp_gain --corner tt,ss_cold,ff_hot` (benches/blocks/preamp_gain.sp, schematic), with the StrongARM as load and the tail mirrored from a bench 100 uA into the W 40 L 1 diode.

| corner | gain at tap 0.812 / 1.05 / 1.288 V | -3 dB bandwidth | tail current |
|---|---|---|---|
| tt | 8.49 / 8.73 / 8.90 | 125 MHz | 42.9 uA |
| ss_cold | 9.92 / 10.20 / 10.37 | 104 MHz | 42.1 uA |
| ff_hot | 6.92 / 7.12 / 7.28 | 158 MHz | 43.5 uA |

### Slice

From `signoff sim benches/blocks/blocks.toml slice_tran slice_threshold slice_delay --corner tt,ss_cold,ff_hot` (schematic). The delay is from the clock edge to the SR latch output at small and large overdrive (slice_tran), and from the input's crossing of the tap to the output's change for a sine of 27 mV/ns (slice_delay).

| corner | decision errors, late-step errors | clock to output, small / large overdrive | threshold offset, hysteresis | delay at 27 mV/ns rising / falling | slice power |
|---|---|---|---|---|---|
| tt | 0, 0 | 1.13 / 1.02 ns | 0.025 mV, 0 | 1.27 / 1.33 ns | 89 uW |
| ss_cold | 0, 0 | 1.63 / 1.47 ns | -0.025 mV, 0 | 1.29 / 1.38 ns | 77 uW |
| ff_hot | 0, 0 | 0.92 / 0.80 ns | 0.025 mV, 0 | 1.17 / 1.23 ns | 101 uW |

The block configuration's mismatch rows, eight fixed-seed samples (`signoff sim benches/blocks/blocks.toml slice_offset strongarm_offset --corner tt,ss_cold,ff_hot --samples 8`, schematic): input-referred slice offset sigma 1.07, 1.08 and 1.17 mV against the row's own 1.1 mV line, and StrongARM with SR latch offset sigma 3.04, 3.09 and 2.89 mV against its own 3 mV line, at tt, ss_cold and ff_hot. Both misses are listed in signoff/pending (see doc/failures.rst); the converter's threshold rows above hold.

### Ladder

From `signoff sim benches/blocks/blocks.toml ladder_dc --corner tt,ss_cold,ff_hot` (schematic, operating point).

| corner | switch resistance | unit | LSB | span | ladder power | current with pd high |
|---|---|---|---|---|---|---|
| tt | 12.0 ohm | 31.6 ohm | 7.403 mV | 0.8117 to 1.2855 V | 0.117 mW | 0.0005 nA |
| ss_cold | 15.3 ohm | 35.2 ohm | 7.432 mV | 0.8106 to 1.2862 V | 0.106 mW | 0.0005 nA |
| ff_hot | 9.9 ohm | 29.0 ohm | 7.376 mV | 0.8127 to 1.2848 V | 0.127 mW | 0.017 nA |

doc/crossings.rst gives the blocks at three more corners that the specification's ranges allow (fast and hot at 1.62 V, and the passives against the transistors).

## The drawn core

layout/core.tcl draws the ladder and the 63 slices in Magic from the kit's device generators as one row of 63 units, each a slice and the ladder unit of its tap, with a dummy unit at each end whose devices have drain, gate and source on one rail. The preamp pair is a 2 x 4 common-centroid array, the StrongARM is mirrored about its axis, and vin (metal4, 8 um) and ck (metal5, 6 um) are spines fed at the middle of the row; layout/spines.md gives their resistance to the farthest slice, 3.6 and 3.0 ohm typical. `make layout` builds it, `make reduced` extracts it with `signoff extract` and reduces the netlist, and `make layout-picture` draws the pictures below.

![core layout](doc/core_layout.png)

![end of the row](doc/core_layout_end.png)

The core is 1285.0 x 292.8 um, 3.7551e+05 um2 (figure core.area_um2). Its extraction holds 29,652 fF of wiring capacitance (figure core.wiring_fF of `signoff run signoff/core.toml`). Summed from the capacitors of Magic's extraction (build/extracted/core.spice), against the estimates that circuits/wires.sp held before the core was drawn:

| net | extracted | former estimate |
|---|---|---|
| vin | 2338 fF | 100 fF |
| ck | 858 fF | 120 fF |
| nbias | 489 fF | 100 fF |
| each ladder tap (besides its 5 pF capacitor) | 272 to 277 fF | none |
| each preamp output | 37 to 38 fF | none |
| each t[k] inside the core | 12.1 fF | 15 fF (now for the wire to the encoder alone) |

Magic's extraction holds 2,193 transistor fingers, 318 of them shorted dummies. `scripts/reduce_core.py` merges the parallel fingers into one instance each (`m` and `mult`, so the kit's mismatch scales as for the fingers) and drops the shorted dummies, which leaves 1,387 transistors, as many as the schematic, and every capacitor and net; signoff matches it with the schematic and holds its capacitance to Magic's. The ramp took 881 against 1,245 s of analysis at tt with it, with the same codes (doc/failures.rst).

## CPU time

Every transient states its maximum step (1 ns in the converter benches, 50 ps in the model bench's slice runs, whose decisions lie near the latch's balance), and the converter decks keep ngspice's default trtol of 7, which the XSPICE bridges would lower to 1, with `set xtrtol=7`. `make step-check` compares the ramp codes and the servo's eight levels at tt with a 250 ps cap and trtol 1: the 128 codes were equal and the levels equal to 0.0001 LSB (doc/failures.rst). It has not been run at ss_cold, where a 1 ns cap let the slice bench decide near-balance inputs numerically. `make test` prints each bench's CPU time from its logs (`scripts/cpu_report.py`: ngspice's analysis time of a deck bench, the printed CPU of a command bench); `.ci/run` prints the CPU time of the whole CI.

CPU time of each bench in `.ci/run` on a fresh clone of commit 10c12aa (8 cores, every bench's runs at once as signoff schedules them), from `scripts/cpu_report.py`:

| bench | runs | CPU minutes | budget |
|---|---|---|---|
| ramp | 3 corners | 19.1 (6.4 a corner) | 6 a corner |
| ripple | 3 corners, 2 ngspice runs each | 23.0 (7.7 a corner) | 10 a corner |
| model (block benches and model) | 3 corners x 5 samples, and tt without mismatch | 22.2 (1.4 a run) | 2 a run |
| agree | tt | 8.3 | |
| sine_3mhz | tt | 3.5 | |
| wake | 3 corners | 7.0 (2.3 a corner) | 3 a corner |
| power | tt | 2.3 | |
| powerdown | ff_hot | 0.5 | |
| startup | 3 corners | 0.8 | |
| flow | no corner | 1.6 | |
| logic | Icarus | not logged (seconds) | |
| staircase (signoff/core.toml) | 3 corners | 8.2 (2.7 a corner) | 4 a corner |
| all benches | | 96.5 | |

The whole of `.ci/run` took 111.4 CPU minutes (6540 s user and 143 s system, from `/usr/bin/time`) and 1743 s of wall time on 8 cores, against the budget of 150 CPU minutes and the specification's aim of 30 minutes (1800 s) of wall time. That meets the aim by 57 s, but the run of commit 56bdebe, with the same benches, took 1861 s and 119.6 CPU minutes, so the aim is not yet met with a margin. The two configurations run one after another: the converter's rows took 1021 s and its faults 229 s, then the core's checks and staircase the rest with the builds and the unit tests. The ladder fault (unit 32 drawn narrow) rebuilds and extracts the core and runs the model bench once at tt without mismatch, 3.8 minutes of wall time in this run (4.3 in that of commit 56bdebe) and about 4 CPU minutes, where the former ladder short reran all 15 model runs, about 19 minutes. The ramp is over its budget of 6 CPU minutes a corner: with the 5 pF tap capacitors and the extracted wiring, most of its time points fall on the 63 latches' decisions at every clock edge, and the settings that would have saved more (trtol 14, device bypass) moved codes or levels (doc/failures.rst). The earlier runs' times are in doc/failures.rst.

## Use

The project needs the sign-off command `signoff`, which is installed on this machine and is not part of the project. Only a run whose last line is SIGNOFF PASS is signed off. Open items stand in signoff/pending, which every run prints.

On a fresh machine, from the root of the checkout:

| command | what it does |
|---|---|
| `make ramp` | builds the encoder netlist and the core's layout and extraction, and runs the converter's 128-conversion ramp at tt |
| `make test` | builds everything, runs the unit tests, then `signoff run` on each configuration in signoff/, prints each bench's CPU time and signoff/pending |
| `make layout`, `make reduced`, `make layout-picture` | draws the core in Magic; extracts it and writes the reduced netlist that the benches simulate; draws doc/core_layout*.png |
| `make servo-levels` | locates eight transition levels on the transistors at tt with the servo |
| `make encoder-flow`, `make encoder-bench` | the encoder through the stock OpenROAD flow, timed at the slow and fast corners; the encoder's logic bench and reset test as the sign-off runs them |
| `make model-compare` | the transistor sines at three corners against the model, code by code, into doc/model_compare.rst (outside CI) |
| `make datasheet-plots` | the datasheet's plots from the last sign-off run and `make model-compare` (needs matplotlib) |
| `make step-check` | compares the ramp codes and servo levels at tt with the benches' step control and with a 250 ps cap and trtol 1 (outside CI) |

`signoff sim benches/blocks/blocks.toml BENCH --corner C` runs a block bench, and `signoff sim benches/crossings.toml BENCH --corner C` one at the crossing corners; neither configuration is in CI. `.ci/run` installs pytest and NumPy, checks that the machine's tools are there, calls `make test`, and prints CI's wall and CPU time. signoff/pending lists what is not met: the model's stretch SNDR row, and two listed misses of the block configuration outside CI.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE; core.sp, ladder.sp, wires.sp and agamo.sp are typed out by scripts/netlists.py |
| layout/ | layout/core.tcl (Magic script of the core), spines.md (spine resistance), picture.py |
| rtl/ | encoder RTL and its co-simulation wrapper |
| model/ | real-number model of the converter and its two Icarus benches (servo, sine) |
| flow/ | configuration, constraints and timing script of the encoder's OpenROAD flow |
| servo/ | servo loop (SystemVerilog), the instrument that measures transition levels |
| agamo_measure/ | Python measurement package (code files, DNL and INL, ramp figures, ripple shift, sine fit and spectrum, tap drag, netlist reading for the threshold bench) |
| benches/ | ngspice benches with their post scripts; benches/blocks/ holds block benches and their configuration, benches/crossings.toml the crossing corners |
| scripts/ | netlist generator, reduction of the extracted core, step check, CPU report, encoder synthesis and flow scripts, model comparison, datasheet plots |
| tests/ | unit tests, test inputs (tests/cases/) and planted faults (tests/faults/) |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet, design review table, design failures, crossing runs, model comparison, plots and layout pictures |
