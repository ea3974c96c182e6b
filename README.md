# GIGSO

GIGSO is a sampling-offset flash time-to-digital converter for the SKY130 microcontroller line. Eight cross-coupled NAND arbiters compare the rising edges of START and STOP, each unbalanced on purpose by its input-device widths, so the eight sampled outputs form a thermometer code of the skew d = t(STOP) - t(START) over about -35 to +35 ps. A symmetric reference arbiter pair lets the production tester measure every offset with two free-running oscillators and a cycle counter, and a 3-bit trim per arbiter pulls the offsets onto their grid. Firmware and the production tester use it to measure clock jitter and path slack.

```
          PD                                                 SCLK  CAL   PD
          |                                                     |     |     |
 START --[tree S]==spine S==+                           [strobe: self-timed or SCLK]--> clk, clkref
 STOP  --[tree P]==spine P==+--> strobe                                                 |
                            |                                                           v
            +---------------v----------------------------+         +--------------------------+
            | gigso_core (drawn): dummy A0..A3 REF1 REF2 |--ya/yb->| 8 code samplers          |--> CODE[7:0]
            | A4..A7 dummy, an inverter on every node    |         | 2 reference samplers,    |--> REF
            +--------------------------------------------+         | REF select (REFSEL, CAL) |
                                                                   +-------------+------------+
                                                                      ready x 10 v
                                                                   [gigso_ready] --> VALID latch --> VALID
```

The circuit is hand-written SPICE on the kit's 1.8 V devices, one block a file in `spice/`. The arbiter core is drawn by a Magic Tcl script and every figure of the sign-off run uses its extracted netlist, with the other blocks as schematics. The counting logic of the calibration (`rtl/gigso_count.sv`) is SystemVerilog. The design as it stands is described in `doc/architecture.md`, its failures and their fixes in `doc/failures.md`, and the review findings in `doc/design_review.rst`.

## Results

The figures below come from the CI run of commit dace901 on this machine (`.ci/run` on a clean clone with an empty HOME, extracted core with the other blocks as schematics), except where a row says otherwise. The design is that of the sign-off run of commit 062725a, and commit dace901 changed only the calibration windows' framing and span and the trim bench's search, so the rows of the other benches repeat that run's figures exactly. The run ends SIGNOFF PASS for `signoff/gigso_core.toml` and SIGNOFF OPEN for `signoff/gigso.toml`: every row that fails stands in `signoff/pending`, so the macro is not signed off.

| Parameter | Condition | tt | ss_cold | ff_hot | Limit | Unit |
|---|---|---|---|---|---|---|
| Smallest offset step (step_min) | trim code 4, whole macro | 8.50 | 9.00 | 7.38 | at least 6 | ps |
| Largest offset step (step_max) | trim code 4, whole macro | 11.13 | 13.75 | 11.63 | at most 18 | ps |
| Count offset against bisection (cal_error) | four windows at M = 1 | 2.44 | 5.44, open | 1.31 | at most 5 | ps |
| Same after trim (trim_error) | 8 mismatch samples | 1.13 to 4.13 | | | at most 5 | ps |
| Undecided zone at the calibration read (read_zone) | widest arbiter or reference | 1.39 | 2.16, open | 1.51 | at most 2 | ps |
| Code errors, 17 skews and a PD release (function) | | 0 | 0 | 0 | 0 | |
| Code errors, 61 skews (function_tt) | | 0 | | | 0 | |
| STOP to a settled code, 4 ps from an offset (valid_time) | at the CODE pins, VALID comes later (section Pins) | | 1.58 | | at most 2 | ns |
| Supply power at 1 MS/s (power) | every output toggling, START and STOP high 2.2 ns | 7.89 | | | at most 8 | uW |
| Power-down current (powerdown) | PD high, CAL low and high | | | 19.3, 26.7 | at most 100 | nA |
| Smallest step, stretch (step_fast) | | | | 7.38, missed | at least 8 | ps |
| Core alone, smallest step (core_step_min) | driven through 150 Ohm | 8.50 | 7.75 | 7.75 | at least 6 | ps |
| Core alone, reference zero (core_ref_zero) | (REF1 + REF2) / 2 | 0 | 0 | 0 | -0.5 to 0.5 | ps |
| Core area | drawn, 286.0 x 52.0 um | 14863 | | | reported | um2 |

Offsets at trim code 4 (ps), bisection and count offset of the same run:

| Corner | | A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7 |
|---|---|---|---|---|---|---|---|---|---|
| tt | bisection | -35.69 | -24.56 | -16.06 | -5.44 | 5.56 | 16.19 | 24.81 | 35.44 |
| tt | count | -37 | -27 | -17 | -6 | 5 | 16 | 25 | 36 |
| ss_cold | bisection | -39.44 | -25.69 | -16.69 | -5.69 | 6.06 | 16.69 | 26.44 | 38.44 |
| ss_cold | count | -40 | -27 | -18 | -7 | 1 | 12 | 21 | 33 |
| ff_hot | bisection | -34.69 | -24.69 | -17.06 | -5.44 | 5.81 | 17.06 | 24.44 | 34.69 |
| ff_hot | count | -36 | -26 | -18 | -6 | 6 | 18 | 25 | 36 |

The calibration read, from the offsets bench's own windows. The zone is the width of d over which a sampler's inputs stand less than 0.35 V apart at its clock; the decision margin runs from the sampler's latch split to the first time its inputs stand less than 0.35 V apart again; the release margin runs from the sampler clock to the earlier spine's fall.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Undecided zone, A0 to A7 | 1.01 to 1.39 ps | 1.79 to 2.16 ps | 0.87 to 1.51 ps |
| Undecided zone, REF1 and REF2 | 0.83, 0.85 ps | 1.41, 1.38 ps | 0.76, 0.77 ps |
| Decision margin, smallest, A0 to A7 | 392 ps | -328 ps (A7); negative for A2, A3, A6, A7 | 374 ps |
| Decision margin, REF1 and REF2 | 197, 185 ps | 60, 144 ps | 208, 208 ps |
| Read to the earlier spine's fall, smallest | 15 ps | 0.1 ps | 40 ps |
| Samples lost (VALID missing) | 0 of 100 | 2 of 104 | 0 of 96 |

At ss_cold the read comes as the earlier spine falls, and on some reads the inputs of a graded arbiter's sampler turned before its latch split. A4 to A7 count 4.7 to 5.4 ps below their bisection there, which is the open cal_error, while A0 to A3 agree within 1.3 ps. Where a sampler is still deciding when its clock falls, the VALID of that cycle is lost and every count across it moves by one, which at ss_cold happens near the reference's crossing and lowers A4 to A7. Counting every read of the windows of the sign-off run of commit 062725a (extracted core), with each sampler's decision taken from its latch nodes, would have given 4.44 ps instead of 5.44, so the lost samples carry about 1 ps of the error and the read near the release the rest. With the oscillators high 400 ps instead of 450, the guard band the tester's duty needs, the read comes after the fall at ss_cold and the count offsets move by up to 8 ps (`make release-check`), so the tester's duty tolerance is not yet met there.

Energy per conversion at tt, from `make energy` on the power bench of the design of commit 062725a (extracted core, other blocks as schematics, each block on its own supply, sum within 1 % of the power bench's 7.67 pJ). The power bench adds the idle current, 124 nA at tt with both pins low, most of it the low-Vt output stages of the graded arbiters, which hold the supply across them between conversions. Its conversions hold START and STOP high 2.2 ns, and the power figure holds for pulses that short. Power rises with the time both pins stay high, and with both high for half of each period it exceeds 8 uW at 1 MS/s.

| Block | Trees (2) | Core | Code samplers (8) | Reference samplers (2) | Ready | Strobe and VALID | Sum | Power at 1 MS/s |
|---|---|---|---|---|---|---|---|---|
| Energy (pJ) | 2.12 | 3.53 | 1.38 | 0.00 | 0.10 | 0.62 | 7.75 | 7.89 uW |

Power-down current at ff_hot by block, from the power-down deck with one supply per block (design with the 2 um output stage, same blocks otherwise): trees 1.4 nA, core 11.4 nA with CAL low and 20.4 nA with CAL high, samplers 0.4 nA each, ready 0.5 nA, strobe 0.8 nA. The core's share with CAL high is not yet explained, and the 20 nA aimed for with CAL high is missed. The bench holds PD high for 1 us, as planned, while the current is still falling: held for 5 us, copies of the deck at ff_hot (extracted core, other blocks as schematics, run by hand on the design of commit dace901) read 15.3 nA with CAL high and 11.6 nA with CAL low over the last 200 ns, still falling (`doc/failures.md`), so the bench's figure is an upper bound.

Open items, each a row of `signoff/pending` with its attempts:

- cal_error at ss_cold, 5.44 ps: A4 to A7 count low at the read near the release, and two samples are lost there.
- read_zone at ss_cold, 2.16 ps.
- The full production sweeps (`make sweeps`) lose 1 to 16 samples of a window where the oscillator pulses barely overlap; both normal dies are accepted and both swapped ones rejected (section Count file).
- CI time: 83 reference runs (CI run of commit fc46667) against the 72 aimed for (section Running the checks).
- Power at tt 7.89 uW against the 7.6 uW aimed for, power-down with CAL high 26.7 nA against the 20 nA aimed for, trim_error 4.13 ps in three samples (two more at 3.38 ps) against the 3.5 ps aimed for.
- `make step-check`, `make strobe-check` and four block benches of `make crossings` miss their bounds (section Running the checks).
- The model, the calibration sequencer, its flow and the last two planted faults are not built.

## Arbiter and reference pair

The arbiter's own time constant comes from its block bench (`bench/blocks/arbiter_tb.spice`: a symmetric 3 um arbiter with the drawn cell's 6 um input pfets and output stage, driven through 200 Ohm, schematic, run by hand). The time constant that matters is that of each drawn arbiter in its place, with its wiring, trim bank and neighbours. The core bench prints it for every arbiter at every corner: each cell races once 1 ps and once 8 ps above the top of its final bisection bracket, and the difference of the two decision times (outputs half the supply apart), divided by ln 8, estimates tau. The bracket is 0.125 ps wide, so these estimates carry about 10 % of scatter (mirror twins such as A0 and A7 should agree). Extracted core, core bench of the sign-off run of commit 062725a:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Block bench: time constant, schematic, symmetric cell | 48 ps | 57 ps | 46 ps |
| Block bench: metastable level | 0.91 V | 0.80 V | 0.99 V |
| In place: time constant, graded arbiters A0 to A7 | 44 to 66 ps | 77 to 106 ps | 37 to 60 ps |
| In place: time constant, REF1 and REF2 | 79, 74 ps | 84, 87 ps | 81, 86 ps |
| In place: outputs half the supply apart 1 ps from the offset, after the later input, A0 to A7 | 395 to 459 ps | 554 to 625 ps | 316 to 398 ps |
| Same, REF1 and REF2 | 366, 352 ps | 415, 419 ps | 371, 374 ps |

At ss_cold the block bench's check that an undecided arbiter shows both outputs above half the supply fails: 150 ps after the inputs rise the outputs stand at 0.46 V, still rising (0.97 and 1.53 V at tt and ff_hot). The low-Vt pull-up is 1.5 um, a compromise between power at tt and the speed of the output stage at ss_cold (`doc/failures.md`).

## Views

| View | Where | Made by |
|---|---|---|
| Schematics | `spice/` | hand-written SPICE, one block a file |
| Core layout | `layout/gigso_core.tcl`, `layout/gigso_parts.tcl`, picture `doc/layout.png` | `make layout` (GDS in `build/layout/`), `make layout-png` |
| Extracted core | `layout/gigso_extract.tcl`, `layout/gigso_ports.py` | `make extract` (`build/extract/gigso_core.spice`) |
| Calibration logic | `rtl/gigso_count.sv`, testbench `tests/rtl/tb_gigso_count.sv` | `make rtl-test` |
| Trim procedure | `python/gigso_trim.py`, tests `tests/test_trim.py` | `make pytest` |
| Benches | `bench/` (decks), `bench/blocks/` (block benches), `python/gigso_bench.py` (offsets and trim), `python/gigso_read.py` (read zones and margins), `mk/energy.py` (energy per block) | |
| Configurations | `signoff/gigso.toml` (whole macro, kind models), `signoff/gigso_core.toml` (drawn core, kind analog), `mk/crossings.toml` (crossings), `mk/gigso_sweeps.toml` (full calibration sweeps), `mk/gigso_core_mismatch.toml` (reference pair's random zero) and `mk/reference.toml` (CI time reference), the last four outside CI | `signoff run`, `signoff sim` |
| Planted faults | `tests/faults/` | `[[fault]]` entries of the configurations |


## Pins

| Pin | Direction | Function |
|---|---|---|
| VDDA, VSSA | supply | 1.8 V (1.62 to 1.98 V) and ground |
| START, STOP | in | edges to compare, high for at least 2 ns in normal mode |
| PD | in | power-down, active high, gates START, STOP and SCLK at their first stage and overrides CAL |
| CAL | in | calibration mode, powers the reference pair and its samplers and strobes the samplers from SCLK |
| REFSEL | in | 0 selects REF1, 1 selects REF2 |
| SCLK | in | calibration sample clock, M periods of oscA, rising 360 ps after oscA and high 450 ps at M = 1 |
| TRIM[23:0] | in | TRIM[3k+2:3k] for arbiter k, code 4 is nominal, static |
| CODE[7:0], REF | out | sampled outputs, held until the next strobe; REF reads 0 outside CAL |
| VALID | out | rises once all ten samplers have decided and stays high until the next sampler clock. The 2 ns valid time holds at the CODE pins. VALID rises after the code has settled and at ss_cold can rise later than 2 ns after STOP, so a system that needs the code within 2 ns in normal mode takes CODE a fixed time after STOP rather than on VALID. In calibration VALID is the data clock of the counting logic, which takes CODE and REF on its rising edge only. |

The tester drives oscA and oscB at 50 % duty within 5 % (high 450 to 550 ps at 1 GHz) and places SCLK 360 ps after oscA at the pins. The benches run with both oscillators and SCLK high 450 ps. At ss_cold a longer SCLK high time at M = 1 loses samples and fails the calibration, so a tester that makes SCLK from oscA at M = 1 holds it high 450 ps rather than for oscA's own high time.

## Count file

At production test the tester drives START from oscA (period T_A) and STOP from oscB (period T_B, a little shorter), so the skew d falls by T_D = T_A - T_B every oscA cycle and its phase repeats after Q = T_B / T_D samples. With CAL high, `gigso_count` sums n_ref - n_k over one sweep of Q samples for one arbiter against the selected reference, once for the 1-to-0 events (the count) and once for the 0-to-1 events of the release race (the spacing). The tester takes many sweeps of every arbiter against REF1 and against REF2, stepping oscB's phase by T_D / 4 between groups of sweeps, and writes them into a count file. `python/gigso_trim.py` averages the sweeps of arbiter k against each reference into c_k(REF1) and c_k(REF2) and takes its offset as t_k = T_D (c_k(REF1) + c_k(REF2)) / 2, in which the offset of the reversed reference pair cancels.

A count file is UTF-8 text and every line, the last one too, ends in a newline. Anything after `#` is a comment. The header is a set of `key = value` lines in any order, followed by the column line and one line of six integers per sweep:

```
# GIGSO count file
T_A = 1000
T_B = 996
M = 7
Q = 249
corner = tt
instance = 0
sweeps = 256
arbiter refsel count spacing reversed overflow
0 0 -8 0 0 0
0 0 -8 1 0 0
...
```

| Field | Kind | Value |
|---|---|---|
| T_A | header | oscA period in ps, drives START |
| T_B | header | oscB period in ps, below T_A, drives STOP |
| M | header | SCLK divider, must share no factor with Q |
| Q | header | samples per sweep, must equal T_B / (T_A - T_B) |
| corner | header | corner name, one word |
| instance | header | macro instance, 0 or more |
| sweeps | header | number of sweep lines in the file |
| arbiter | column | 0 to 7 |
| refsel | column | 0 for REF1, 1 for REF2 |
| count | column | n_ref - n_k of the 1-to-0 events, at most Q in magnitude |
| spacing | column | n_ref - n_k of the 0-to-1 events, at most Q in magnitude |
| reversed | column | flag of `gigso_count`, 1 when the spacing is larger in magnitude than the count, read but not judged |
| overflow | column | flag of `gigso_count`, 0 or 1 |

Other header keys (a lot or wafer name, for example) are allowed and ignored. A file must hold all eight arbiters against both references, and a retest writes the whole file again. The `sweeps` key lets us catch a file that lost whole lines in transfer. The procedure rejects a file with a one-line message on stderr and exit code 1 when any of the following holds:

- a header key is missing, a number does not parse, a sweep line has fewer or more than six fields, the sweep total differs from `sweeps`, or the last line has no newline
- an arbiter or refsel is out of range, or the file holds no sweeps
- T_B is not below T_A, Q is not T_B / T_D, or M shares a factor with Q
- an arbiter has no sweep against REF1 or no sweep against REF2
- a sweep is flagged overflow
- the mean spacing changes more from A0 to A7 than the mean count does, which is what swapped oscillators give
- t_7 - t_0 is under 35 ps

`gigso_count` flags a sweep reversed when its spacing is larger than its count, and the procedure reads that flag but does not judge it. On the release race the reference pair reads 1 again several samples before the arbiters, so at tt the normal sweeps have spacings of 6 to 16 counts against counts of -9 to +10, and 14 of the 16 carry the flag (`make sweeps`). One sweep cannot tell the two orientations apart either: at tt a normal A1 sweep reads count -6 and spacing 8 and a swapped A6 sweep count -5 and spacing 7, and both are flagged.

The whole die can. The thresholds move the 1-to-0 events by the full spread of the offsets from A0 to A7, while the release race moves the 0-to-1 events by half of that or less, and swapped oscillators exchange the two. So the procedure takes the change of the mean count and of the mean spacing from A0 to A7, each averaged over both references, and rejects the die when the spacing changes more. The full sweeps give these margins (counts):

| Run | Count change A0 to A7 | Spacing change A0 to A7 | Spacing over count | Judged | Margin |
|---|---|---|---|---|---|
| tt, as specified | +19.5 | +6.0 | 0.31 | accepted | 13.5 |
| tt, swapped | 0.0 | +18.0 | | rejected | 18.0 |
| ss_cold, as specified | +28.0 | +1.0 | 0.04 | accepted | 27.0 |
| ss_cold, swapped | 0.0 | +19.0 | | rejected | 19.0 |

These are the full sweeps of `make sweeps` on commit 062725a. At ss_cold the reference pair releases within a sample or two of the arbiters, so the normal spacings hardly change from A0 to A7. Every run lost samples where the oscillator pulses barely overlap (|d| from 200 to 450 ps, 1 to 16 of a window), so every sweep bench fails, and the lost samples stretch the ss_cold offsets of that count file (-60 to +52 ps); the loss stands in `signoff/pending`. A slow die with swapped oscillators need not flag any sweep (`tests/cases/swapped.txt`), and the same rule rejects it.

The trim target is the fitted grid. We fit one gain and one shift of the nominal grid (-31.5 + 9k ps) to the eight measured offsets by least squares, so a die whose offsets all scale with its corner still trims. A4 to A7 are drawn as mirror images of A3 to A0, with their trim bank loading the STOP side, so a higher code lowers the offset of A0 to A3 and raises the offset of A4 to A7. The default steps were measured with the core bench on the extracted core at tt, with every code at 0 and then at 7, and are -2.34, -2.29, -2.29 and -2.32 ps per code for A0 to A3 and +2.32, +2.27, +2.21 and +2.25 ps for A4 to A7. `--step` takes either eight steps, each with its own sign, or one step for A0 to A3 that A4 to A7 take with the opposite sign (`--step -2.4` gives +2.4 ps on A4 to A7). The code is code_k = 4 + round((target_k - t_k) / step_k), with a tie going to the even code. A code outside 0 to 7 rejects the die. The offsets need not rise before trim, because about 4 % of good dies have two neighbours crossed, which the trim mends. The `after` command reads the count file of the die measured with its trim applied and rejects it unless the offsets rise strictly.

The trim table is written whole to a temporary file and then renamed, so a rejected die leaves no table and an older table is kept. For the typical die of `tests/cases/` it reads:

```
# GIGSO trim table from typical.txt
instance = 0
target = fitted
arbiter code
0 4
1 3
2 4
3 4
4 4
5 3
6 5
7 4
TRIM = 0x95C91C
```

| Line | Value |
|---|---|
| instance | instance of the count file |
| target | fitted or nominal |
| arbiter code | column line, then one line per arbiter with its code (0 to 7) |
| TRIM | TRIM[23:0] in hex, TRIM[3k+2:3k] holds the code of arbiter k |

The three commands print `name = value` lines on stdout:

| Command | Prints |
|---|---|
| `python3 python/gigso_trim.py offsets FILE` | offset0_ps to offset7_ps |
| `python3 python/gigso_trim.py trim FILE --out TABLE [--step S ...] [--target fitted\|nominal]` | the offsets, grid_gain, grid_shift_ps, code0 to code7 and TRIM, and writes TABLE |
| `python3 python/gigso_trim.py after FILE` | the offsets, step_min_ps and step_max_ps of the trimmed die |

The transistor benches call `offsets_from_counts`, `fitted_grid` and `trim_codes` of the same module on simulated counts. Their short windows have no spacing, so the file rules do not apply there. Most files in `tests/cases/` are written by `tests/make_cases.py` from a behavioural model of the arbiters and `gigso_count`. The `sweep_*` files come from the transistor runs of `make sweeps`: a count file and a sample stream for each corner and orientation. The stream holds one line a VALID, CODE7 down to CODE0 and then REF as nine bits, and `make rtl-test` plays it through `gigso_count` and checks every count, spacing and flag against the count file of the same run.

## Running the checks

The project needs the `signoff` command of this machine, which judges every figure against the specification's locked limits. Only a run whose last line reads SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the last line reads SIGNOFF OPEN. The layout needs Magic, netgen and KLayout, and the benches ngspice and Icarus Verilog, all as installed on this machine.

| Command | What it does | Time on 8 cores |
|---|---|---|
| `make test` | unit tests, the counting-logic testbench, the core layout and its extraction, then `signoff run` on `signoff/gigso_core.toml` and `signoff/gigso.toml` | see CI below |
| `make layout`, `make extract` | draws the core (GDS in `build/layout/`) and extracts it for simulation (`build/extract/`) | 25 s |
| `make calibrate` | offsets bench at tt: a table of the bisection offsets, count offsets and their differences (`python/gigso_table.py`), then the trim table written by `python/gigso_trim.py` from the counts | about 11 min |
| `make crossings` | block benches, the core and the function bench at the corner crossings (`doc/crossings.md`) | about 8 min on 4 cores (26 CPU min) |
| `make ref-mismatch` | core bench on the extracted core at tt over 30 mismatch samples, with the sigma of every offset and of the reference pair's average, whose row asks for 0.5 ps or less | about 10 min on 4 cores (34 CPU min) |
| `make step-check` | offsets bench at tt and power-down bench at ff_hot at the benches' step and at half of it, with their differences (bound 0.2 ps and 1 nA) | about 14 min on 3 cores (27 CPU min) |
| `make strobe-check` | offsets bench at tt and at ss_cold with the normal-mode strobe as drawn, about 50 ps later and about 50 ps earlier (edits sized per corner in `mk/checks.mk`), with the change of the bisection offsets (bound 0.5 ps) | about 25 min on 4 cores (75 CPU min) |
| `make release-check` | offsets bench at ss_cold with the oscillators high for 450 and for 400 ps, with the change of the count offsets (bound 0.5 ps) | about 14 min on 2 cores (22 CPU min) |
| `make energy` | power bench at tt with one supply per block, energy per conversion of each block | about 2 min |
| `make sweeps` | one full sweep (Q = 249, M = 2) of every arbiter against REF1 and against REF2 on the whole macro at tt and ss_cold, with the oscillators as specified and swapped, four runs in parallel (`mk/gigso_sweeps.toml`); count files and sample streams go to `tests/cases/sweep_*.txt` and `python/gigso_trim.py` judges them (`mk/sweeps.py`) | about 45 min on 8 cores (200 CPU min) |
| `make reference-run` | the CI time reference: the first calibration window of commit 2f29b24 at ss_cold, prints the CPU seconds of its ngspice process as `reference_cpu_s` | about 2 min |
| `python3 python/gigso_trim.py trim counts.txt --out trim.txt` | offsets and trim table of a tester count file | under 1 s |

`.ci/run` installs what the checks use, runs `make test` and then prints `signoff/pending`, the list of every open item.

The checks outside CI were run on the design as it stands as far as this table says; a check not listed has not been rerun since the arbiter's output stage changed, and its last result, on the filter design, is in `doc/crossings.md` and the review table.

| Check | Design it ran on | Result |
|---|---|---|
| `make sweeps` | commit 062725a | see Results and section Count file |
| `make energy` | commit 062725a | see Results |
| block benches `arbiter_tb`, `sampler_tb`, `sampler_tie_tb`, `sampler_offset_tb`, `refmux_tb`, `strobe_tb` | commit 062725a, by hand at tt, ss_cold and ff_hot for the arbiter and the tie bench, at tt for the rest | every check passes except the arbiter's at ss_cold (Arbiter and reference pair); the tie bench finds ready after the split at every corner |
| `bench/blocks/arbiter_leak_tb.spice` (schematic, ff, 1.98 V, 85 C, operating point in power-down) | commit 062725a design, run by hand | one graded arbiter draws 0.12 nA from VDDA with every node at VDDA; its low-Vt cross-coupled pfets pass 0.0001 nA each and its low-Vt output pull-ups 0.009 nA each, and the input devices carry most of it (0.03 to 0.05 nA each); the settled state is far below the power-down bench's 1 us figure |
| `make ref-mismatch` | commit 7dd70f0 | the reference pair's averaged zero is 0.430 ps sigma over 30 samples (REF1 0.576, REF2 0.851 ps; A0 to A7 1.12 to 1.68 ps), against 0.5 ps; 0.514 ps on the filter design |
| `make crossings` | commit 0d5fb27 | every core and function row is met (smallest core step 6.63 ps at ff_1v98_cold against 6 ps, no code errors), but four block benches miss their own checks: the arbiter's lower output at 0.54 V against 0.81 V at ss_1v62_hot, the sampler at ss_1v62_hot (q at 90 % after 414 ps against 400 ps, ties read 1 at up to 1.61 V) and at ff_1v62_hot (ties at 0.20 V against 0.16 V), and the strobe bench at ss_1v62_hot, whose 150 ps ready stand-in leaves 6 VALID edges of 8 where the whole circuit gives all 17 |
| `make step-check` | commit 0d5fb27 | fails: at half the step the bisection offsets move by up to 0.22 ps (A1) against 0.2 ps, A1's count offset by one cycle (1 ps), and the power-down current at ff_hot by 1.34 nA (26.70 to 28.04 nA with CAL high) against 1 nA |
| `make strobe-check` (tt and ss_cold) | commit 0d5fb27 | fails: with the strobe about 50 ps later the bisection offsets move by up to 0.56 ps (A7) at tt and 1.13 ps (A1) at ss_cold, and about 50 ps earlier by up to 0.38 ps at tt and 0.75 ps (A3) at ss_cold, against 0.5 ps |
| `make release-check` (now 400 ps against 450 ps) | commit c577683 | fails: with the oscillators high 400 ps the count offsets at ss_cold move by up to 8 ps (A0 -40 to -32 ps, A7 33 to 29 ps) against 0.5 ps, because the spines then fall before the read |

CI time is counted in reference runs on the same machine, so that a figure does not follow the speed of the machine it ran on. A reference run is the windows deck of the offsets bench of commit 2f29b24 at ss_cold with its first (REF1) window only. `make reference-run` unpacks an archive of that commit under `build/reference/`, builds its counting logic and extraction with its own Makefile and runs the deck through that commit's `python/gigso_bench.py` (`mk/reference.toml`, `mk/reference.py`), so the workload never follows the design. It prints the user and system time of the ngspice process as `reference_cpu_s` and fails when the deck fails or prints no counts. Its figure follows the load of the machine, so it is taken beside the run it is compared with.

The latest CI run, of commit fc46667 on a clean clone with an empty HOME, took 23.3 minutes of wall time on this machine's 8 cores and 132 CPU minutes (7,906 s of user and system time, `/usr/bin/time`), and ended SIGNOFF PASS for the core and SIGNOFF OPEN for the macro, exit 0. A reference run right after it on the idle machine took 95.5 s of CPU, so that CI took 83 reference runs against the 72 aimed for and the 110 allowed; on a 2-core machine that is about 66 minutes of wall time (estimated from the CPU time, not run there). Its table of rows, read row by row, gives the same figures as the CI run of commit dace901 below, and adds the sequencer's reset test (reset_unknowns 0, met).

The CI run of commit dace901 on a clean clone took 25.9 minutes of wall time on this machine's 8 cores and 145 CPU minutes (8,713 s of user and system time, `/usr/bin/time`), and ended SIGNOFF PASS for the core and SIGNOFF OPEN for the macro, exit 0. A reference run during that CI run took 108.3 s of CPU and one after it on the idle machine 103.2 s, so the CI took 80 to 84 reference runs, against the 72 aimed for and the 110 allowed with the model, the logic and the flow; on a 2-core machine that is about 73 minutes of wall time (estimated from the CPU time, not run there). The machine ran about a tenth slower than for the CI run of commit fe41f0e (87 reference runs, 93.8 s a reference run), as the benches that did not change show. The windows now start their restart race one cycle ahead and report right after the last VALID, so a window takes its cycles plus 2 ns instead of 5, each corner's windows open just outside its outermost offsets, and the trim bench's search after trim halves four times (0.75 ps) instead of five. Events 2.5 ns apart and a looser relative tolerance were tried and moved the offsets (GIGSO architecture, section Verification time), so the CI time stays open in `signoff/pending`.
