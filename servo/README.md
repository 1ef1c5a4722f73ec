# Servo loop

The servo locates the transition levels of a converter by the improved servo loop of "A/D Converter Design Evaluation Engine in MGC Environment" (Section 2, Improved Servo-Loop Algorithm). It is a measurement instrument, not part of the macro. The same file, `servo/servo.sv`, drives the 8-bit behavioural chain of its own tests in Icarus, the transistor converter in ngspice through d_cosim, and the real-number model.

For each target code C a discrete integrator starts at the ideal lower transition of C (`VZERO + C * VLSB`) with a step of 1 LSB. After each conversion the integrator moves down by one step if the code is C or above, and up by one step otherwise, and the step is then multiplied by `EPSILON`. After `UPDATES` updates the integrator value is reported as the level. The step is never scaled by the distance between the code and C. Next to a narrow code that scaling overshoots, and a code 0.05 LSB wide at code 40 of the test chain then ends about 0.1 LSB off.

Once the transition is bracketed the error is at most `EPSILON^(UPDATES-1)` LSB (0.0101 LSB for 0.6 and 10), plus one DAC count because the applied input is quantised. The loop can reach `1/(1-EPSILON)` LSB (2.5 LSB) from its start, so a transition further than that from its ideal place is not located.

## Ports and parameters

| port | direction | function |
|---|---|---|
| `clk` | in | converter sample clock |
| `code[BITS-1:0]` | in | converter output code |
| `dac[DACBITS-1:0]` | out | word of the bench DAC, input `VLOW + dac / 2^DACBITS * (VHIGH - VLOW)` |
| `done` | out | asserted when the code file is closed, after a good or a failed run |

| parameter | default | meaning |
|---|---|---|
| `BITS` | 6 | converter resolution |
| `DACBITS` | 20 | bench DAC resolution |
| `VLOW`, `VHIGH` | 0.78, 1.32 V | bench DAC range |
| `VZERO` | 0.812 V | ideal level where code 0 begins, so the ideal transition to code C is `VZERO + C * VLSB` |
| `VLSB` | 7.4375 mV | ideal LSB |
| `EPSILON` | 0.6 | step refinement factor |
| `UPDATES` | 10 | updates for each level |
| `PHASES` | 1 | integrators for each target (4 for the supply-ripple bench) |
| `HOLD` | 8 | periods at the bottom of range before the latency step, at least 3 |
| `LATENCY_LIMIT` | 8 | periods after the step before the latency is declared unmeasurable |
| `TARGETS` | `servo_targets.txt` | target codes, read at time zero |
| `RESULTS` | `servo_codes.txt` | code file, written during the run |
| `START` | empty | start file, read at time zero when named |

The file names are relative to the working directory of the simulator. A start file holds a level in volts and a step in LSB (`1.047158935 0.25`). The integrators then start at that level with that step, in place of the ideal transition and 1 LSB, and the targets file must hold one code, which it may repeat: every search of it starts at the start level. The supply-ripple bench runs its five rippled searches (one a supply-edge lead) so in one transient. Each starts at the level located without ripple with a quarter-LSB step, so five updates move the level last by 0.032 LSB and reach 0.58 LSB (4.3 mV) either side. A shift beyond that reach is read as about 0.58 LSB, still above the 0.5 LSB limit. At the start of each search the servo prints `servo: search N of code C from T ns`; search 0 applies its first level one falling edge later, every other search at that edge, so a search of P phases and U updates lasts P × U + 1 periods, and a bench that changes its conditions between searches checks its plan against these lines. A start file that is named but absent or unreadable, a level outside the DAC range or a step outside 0 to 1 LSB fails the run. The targets file holds decimal codes from 1 to 2^BITS-1, separated by white space, each at most once unless a start file is named, and at most 2^BITS of them. A file that is absent, empty, repeats a code without a start file, holds two codes with one, or holds a code out of range or anything else fails the run at time zero.

## Timing

The converter takes a sample at rising clk edge n and loads its code at rising edge n+1. The servo reads the code and changes `dac` on the falling edge, halfway between the rising edges, where the code loaded at edge n+1 is stable. A new level applied at the falling edge after edge n+1 settles for half a period (12.5 ns at 40 MS/s) before it is sampled at edge n+2. The input therefore moves while the StrongARM latches are in reset (clock low). The sample taken at edge n+1 still saw the old level, so its code is discarded and one update takes two periods. Eight levels of ten updates take 160 periods (4 µs at 40 MS/s) after the latency check.

Edges at time zero are ignored, because d_cosim and Icarus can deliver the first clock value there as an edge from x.

Every run begins with a latency check. The input is held at `dac = 0` for `HOLD` falling edges, and the code read at the last of them is kept. The input is then stepped to full scale, and the servo counts falling edges until the code differs from the kept one. The latency is that count less one, which is 1 for the one-period converter. A latency other than 1, a kept code with unknown bits, or no change within `LATENCY_LIMIT` (written as -1) fails the run. The servo prints `servo: latency N periods, expected 1` and stops after the header, and the Python reader rejects the file.

## Missing codes

A code C is flagged missing when none of the conversions that updated its integrator returned exactly C. A code that the converter jumps over (two comparators on one level, for example) is never returned during its own search and is always flagged. A present code of about 0.01 LSB or less can also be flagged with the defaults, because the samples above its transition can all land beyond it. The Python reader counts a code as missing when it is flagged or when its width is zero or negative, and gives it a DNL of -1.

## Ripple mode

With `PHASES` = 4 the supply ripple of the bench is locked to clk/4, and each of the four conversions in a ripple period sees one supply state. The sample taken at rising edge n has phase n mod 4, where edge 0 is the first rising edge after time zero. The bench must place its ripple so that a given phase always sees the same supply state.

Each phase has its own integrator, and the level of phase (n mod 4) is applied at the falling edge before edge n. The code of sample n is read two falling edges later, and that update comes before the level of the same phase is next applied. Until an integrator has its `UPDATES` updates, every sample of its phase updates it, from its own phase and its own level, and no sample is discarded. One target with four phases takes 4 × `UPDATES` periods plus one. The general rule in the code covers every `PHASES` value: a sample is discarded when the sample before it belongs to the same integrator. With one phase this discards every second sample as above.

The ripple figure is the largest distance of the four phase levels from the level located without ripple (`python3 -m agamo_measure.ripple REFERENCE RIPPLED`).

## Code file

The code file is plain text with one item a line, each line ended by a newline.

| line | form | example |
|---|---|---|
| header | `servo codes=K phases=P bits=B epsilon=E updates=N latency=L` | `servo codes=8 phases=1 bits=6 epsilon=0.600000 updates=10 latency=1` |
| level, K × P lines | `code phase level missing` (level in volts, missing 0 or 1) | `32 0 1.049449470 0` |
| closing | `end` | `end` |
| failure, in place of the rest | `failed` and a reason | `failed latency 2 periods, expected 1` |

Levels are written for each target in the order of the targets file, phases 0 to P-1. A failed run has no closing line. The reader in `agamo_measure/codefile.py` rejects a file that is empty, cut inside a line, shorter than the header count (a cut at a line boundary), garbled in any line, without its closing line, followed by text after it, or with a duplicate code and phase, a latency other than 1, or a `failed` line. Each error names the file, the line and the problem. A run of repeated searches of one code is read by `read_searches`, which gives one code file for each search in order and rejects a second code or a phase out of order.

## Measurement package

`agamo_measure` needs only numpy. Levels are lower transitions, so code c spans from level c to level c+1.

| figure | definition |
|---|---|
| `lsb_mv` | end-point LSB, (last level - first level) / (last code - first code) |
| `dnl_lsb` | largest \|DNL\|, end-point, with DNL = width / LSB - 1 for every code between the first and the last level |
| `inl_lsb` | largest \|INL\|, end-point, INL = (level - first level) / LSB - (code - first code) |
| `dnl_bsl_lsb`, `inl_bsl_lsb` | the same against a least-squares line of level on code, whose slope is the LSB |
| `dnl_worst_lsb`, `inl_worst_lsb` | signed value at the largest magnitude |
| `dnl_code`, `inl_code`, `dnl_bsl_code`, `inl_bsl_code` | code where the largest magnitude occurs |
| `missing_codes` | codes flagged missing or of zero or negative width |
| `levels` | number of levels |

`python3 -m agamo_measure.linearity FILE` prints these as `name = number`, one a line, and exits with status 2 and a message on stderr for a bad file. A file of several phases needs `--phase P`. The targets must be consecutive codes. `python3 -m agamo_measure.ramp FILE CONVERSIONS --bits 6` reads the output codes of a rising ramp, which must hold CONVERSIONS codes, and prints `first_code`, `last_code`, `decreases`, `max_step` (largest absolute code change between conversions) and `missing_codes` (codes from 0 to 2^bits-1 never seen). The worst-case pick takes the first of equal magnitudes.

## Co-simulation

Only one Icarus d_cosim instance can run in one ngspice process. A second one stops with "This VVP simulation has already run and can not be reused". The servo and the encoder netlist are therefore compiled into one top, `servo/agamo_servo_cosim.sv` (`make servo-cosim` builds it with the default parameters into `build/servo/`). It takes clk, pd and t1 to t63, and returns dac0 to dac19, done and code0 to code5 as scalar ports. Note that d_cosim connects a vector port with its most significant bit first, which the scalar ports avoid. Parameters are set when the vvp is compiled, for example `-Pagamo_servo_cosim.VLSB=0.0074`, because the servo reads no plusargs. The ripple bench builds its own two tops (`make servo-cosim-ripple`), both with `HOLD` = 4, the rippled one with `PHASES` = 4, `UPDATES` = 6 and the start file `servo_start.txt`.

## Tests

`make servo-test` runs `tests/servo/test_servo.py`, which compiles `servo.sv` with the chain of `tests/servo/chain8.sv` into `build/servo/` and reads the code files with `agamo_measure`. The chain has 256 units of 1 kΩ with units 32, 64 to 224 at 1.5 kΩ, between references of 0.2 and 1.2 V, and 255 ideal comparators. Comparator k sits at the top of unit k, so code k spans unit k+1, and end-point DNL is +0.4796 LSB on codes 31, 63 to 223 and -0.0136 LSB elsewhere. The input settles behind a 0.5 ns time constant, and a code register gives the one-period latency.

| test | case | requirement |
|---|---|---|
| `test_chain_indexing` | exact chain levels | DNL +0.48 on codes 31, 63 to 223 and -0.014 elsewhere |
| `test_dnl_spikes` | all 255 codes | spikes on exactly those codes, every DNL within twice the bound of the exact one |
| `test_levels_within_bound` | all 255 codes | every level within the bound of the exact level, none flagged |
| `test_absent_code_flagged` | comparators 100 and 101 on one level | only code 100 flagged, DNL -1 |
| `test_narrow_code_located` | unit 41 at 50 Ω, code 40 0.05 LSB wide | every level within the bound, none flagged, DNL -0.95 |
| `test_ripple_phases` | thresholds shifted by +3, -2, +1 and 0 mV by phase | each phase level within the bound of its shift, worst shift at phase 0 |
| `test_two_phases_without_ripple` | `PHASES` = 2 | both phase levels within the bound |
| `test_wrong_latency_fails` | code register of 0 and 2 periods | run fails and the reader rejects the file |
| `test_bad_targets_fail` | repeated and absent targets file | run fails and the reader rejects the file |
| `test_ripple_phases_from_start` | ripple chain, one target started at its level without ripple, 0.5 LSB step, six updates | each phase level within 0.5 × 0.6^5 LSB of its shift |
| `test_bad_start_fails` | absent, garbled and out-of-range start file | run fails and the reader rejects the file |
| `test_start_needs_one_code` | start file with four different targets | run fails and the reader rejects the file |
| `test_repeated_searches_from_start` | ripple chain, code 128 three times from a start file, 0.5 LSB step, six updates | three searches, each phase level within 0.5 × 0.6^5 LSB of its shift, the last two searches 25 periods apart |

`make measure-test` runs `tests/test_measure.py` on the hand-written files `tests/cases/codes_*.txt`. A missing iverilog or vvp fails the servo tests.
