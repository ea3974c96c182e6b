# GIGSO

GIGSO is a sampling-offset flash time-to-digital converter for the SKY130 microcontroller line. Eight cross-coupled NAND arbiters compare the rising edges of START and STOP, each unbalanced on purpose by its input-device widths, so the eight sampled outputs form a thermometer code of the skew d = t(STOP) - t(START) over about -35 to +35 ps. A symmetric reference arbiter pair lets the production tester measure every offset with two free-running oscillators and a cycle counter, and a 3-bit trim per arbiter pulls the offsets onto their grid. Firmware and the production tester use it to measure clock jitter and path slack.

```
          PD                                                 SCLK  CAL   PD
          |                                                     |     |     |
 START --[tree S]==spine S==+                           [strobe: self-timed or SCLK]--> clk
 STOP  --[tree P]==spine P==+--> strobe                                                 |
                            |                                                           v
            +---------------v----------------------------+         +--------------------------+
            | gigso_core (drawn): dummy A0..A3 REF1 REF2 |--ya/yb->| 9 samplers, ref mux      |--> CODE[7:0], REF
            | A4..A7 dummy, trim inside each arbiter     |         | (REFSEL, CAL)            |
            +--------------------------------------------+         +-------------+------------+
                                                                      ready x 9  v
                                                                   [gigso_ready] --> VALID
```

The circuit is hand-written SPICE on the kit's 1.8 V devices, one block a file in `spice/`. The arbiter core is drawn by a Magic Tcl script and every figure of the sign-off run uses its extracted netlist, with the other blocks as schematics. The counting logic of the calibration (`rtl/gigso_count.sv`) is SystemVerilog. The design as it stands is described in `doc/architecture.md`.

## Results

The figures below come from the CI run (`.ci/run` on a clean clone with an empty HOME) of commit 1d5588c, except where a row says otherwise. The CI runs of commits 765f61c (whose `.ci/run` also prints `signoff/pending`) and 2c1b972 (the closing code) gave the same figures, and later commits change only text. Every run of the whole macro uses the drawn core's extracted netlist with the other blocks as schematics; the core's own rows use the extracted core alone. That run ended SIGNOFF PASS for `signoff/gigso_core.toml` and SIGNOFF OPEN for `signoff/gigso.toml` (exit 0): every row that fails stands in `signoff/pending`, which holds cal_error at ss_cold, trim_error and the rows of the parts not built yet, so the macro is not signed off. The same list holds the reference pair's random zero (0.51 ps against 0.5 ps, `make ref-mismatch`), the rejected normal sweep (`make sweeps`), the plan's power-down rule for standard-Vt pfets, which the input and filter pfets break and the power-down bench does not break down by device, and the CI time (138 CPU minutes against 100).

| Parameter | Condition | tt | ss_cold | ff_hot | Limit | Unit |
|---|---|---|---|---|---|---|
| Smallest offset step (step_min) | trim code 4, whole macro | 8.88 | 9.75 | 7.63 | at least 6 | ps |
| Largest offset step (step_max) | trim code 4, whole macro | 11.38 | 12.88 | 11.63 | at most 18 | ps |
| Count offset against bisection (cal_error) | four windows at M = 1 | 2.44 | 10.31, open | 0.94 | at most 5 | ps |
| Same after trim (trim_error) | 8 mismatch samples | 1.31 to 6.19, open | | | at most 5 | ps |
| Code errors, 17 skews and a PD release (function) | | 0 | 0 | 0 | 0 | |
| Code errors, 61 skews (function_tt) | | 0 | | | 0 | |
| STOP to a settled code, 4 ps from an offset (valid_time) | | | 1.55 | | at most 2 | ns |
| Supply power at 1 MS/s (power) | every output toggling | 7.85 | | | at most 8 | uW |
| Power-down current (powerdown) | PD high, transient | | | 10.2 | at most 100 | nA |
| Smallest step, stretch (step_fast) | | | | 7.63, missed | at least 8 | ps |
| Core alone, smallest step (core_step_min) | driven through 150 Ohm | 8.75 | 8.75 | 8.0 | at least 6 | ps |
| Core alone, reference zero (core_ref_zero) | (REF1 + REF2) / 2 | 0 | 0 | 0 | -0.5 to 0.5 | ps |
| Core area | drawn, 277.9 x 50.5 um | 14023 | | | reported | um2 |

At tt the whole macro bisects to -36.7, -25.8, -16.4, -5.2, 5.3, 16.7, 25.6 and 36.6 ps, and its count offsets sit within 2.4 ps of these; at ff_hot they sit within 0.9 ps. The bisection resolves 0.375 ps, so a step is known to 0.375 ps. A4 to A7 are mirror images of A3 to A0, so the reference pair's zero on the core alone is 0 and the trees' START-to-STOP skew at the core's feed is under 0.01 ps. The strobe now waits 0.61 ns at tt, which put STOP to a settled code at ss_cold at 1.55 ns (1.23 ns before). The stretch row step_fast, which gates nothing, is missed at 7.63 ps in this run. It was met at 8.0 ps in the CI run of commit ad884e2 with a bisection to 0.25 ps and missed at 7.5 ps in that of commit 1895a2a, so the smallest step at ff_hot sits within one resolution step of 8 ps.

At ss_cold the calibration is not yet accurate enough. Every arbiter is counted in every window, but the graded arbiters are still settling when SCLK reads them, so the count offsets are squeezed toward the reference (A0 counted at -30 ps against -40.3 ps bisected) and cal_error at ss_cold stands in `signoff/pending` (`doc/failures.md`). After trim one of the eight mismatch samples (sample 5) ends at 6.19 ps, with every count offset 2.8 to 6.2 ps above its bisection, so that die's calibration zero sits about 4.7 ps below the zero of its pins. The reference pair alone has 0.51 ps of random zero. A probe of that die (`doc/failures.md`) puts 0.8 ps of the shift in the trees and about half of it in the REF sampler's own offset, which reads the reference while it is still resolving; trim_error stands in `signoff/pending` with it. The model, the calibration sequencer and its flow are not built and stand in `signoff/pending`.

## Arbiter and reference pair

The arbiter's regeneration time constant comes from its block bench (`bench/blocks/arbiter_tb.spice`, a symmetric 3 um arbiter driven through 200 Ohm, schematic, run by hand at each corner and by `make crossings` at the crossings). The drawn cells add 14 to 17 fF of wiring to each mutex node, so the extracted arbiter regenerates more slowly than these schematic figures; no bench measures that yet.

| Corner | tt | ss_cold | ff_hot | ss 1.62 V 85 C | ff 1.98 V -40 C | ff 1.62 V 85 C | ss 1.98 V -40 C |
|---|---|---|---|---|---|---|---|
| Time constant (ps) | 36 | 52 | 35 | 51 | 27 | 42 | 33 |
| Metastable level (V) | 0.91 | 0.80 | 0.98 | 0.83 | | | |

`make ref-mismatch` runs the core bench on the extracted core at tt over 30 mismatch samples (`signoff/gigso_core_mismatch.toml`, seeds 1 to 30), and its row fails when the sigma of the reference pair's average is above 0.5 ps. Magic merges the fingers of a device into one instance with M = N, and the kit scales each instance's random threshold by 1/sqrt(W L mult) with W the width of one finger, so the extraction passes mult = N as well (`layout/gigso_ports.py`). Without it every device drawn in several fingers simulated with the mismatch of a single finger, which is why earlier runs saw no gain from a wider pair. The sigmas (ps) of the offsets bisected on the core alone, with the pair at 9 um input nfets, 18 um input pfets and 24 um cross-coupled pfets (sources of commit db39992, the reference pair as drawn now):

| Offset | A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7 | REF1 | REF2 | (REF1 + REF2) / 2 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Sigma (ps) | 1.58 | 1.55 | 1.44 | 1.34 | 1.16 | 1.61 | 1.39 | 2.08 | 0.71 | 0.78 | 0.51 |

The pair's average is at 0.51 ps sigma, 0.01 ps over the 0.5 ps aimed for, which a 30-sample sigma cannot tell apart (about 13 % uncertainty). Two wider pairs were tried. With every width 1.5 times larger the average came to 0.39 ps (sources of commit a6701b8), but the wider inputs loaded the spines so much that A7 no longer read 1 in any calibration window at ss_cold. With only the cross-coupled devices and footers 1.5 times wider it came to 0.67 ps (the same run on a copy of commit 072a66a with those widths, not committed), so the input devices carry most of the mismatch. With every width 1.25 times larger (the same run, extracted, on a copy of commit 09b9b4d with those widths, not committed) it came to 0.52 ps, A7 was missed in the first calibration window at ss_cold and power at tt rose from 7.85 to 8.09 uW. The pair keeps its widths.

## Views

| View | Where | Made by |
|---|---|---|
| Schematics | `spice/` | hand-written SPICE, one block a file |
| Core layout | `layout/gigso_core.tcl`, `layout/gigso_parts.tcl`, picture `doc/layout.png` | `make layout` (GDS in `build/layout/`), `make layout-png` |
| Extracted core | `layout/gigso_extract.tcl`, `layout/gigso_ports.py` | `make extract` (`build/extract/gigso_core.spice`) |
| Calibration logic | `rtl/gigso_count.sv`, testbench `tests/rtl/tb_gigso_count.sv` | `make rtl-test` |
| Trim procedure | `python/gigso_trim.py`, tests `tests/test_trim.py` | `make pytest` |
| Benches | `bench/` (decks), `bench/blocks/` (block benches), `python/gigso_bench.py` (offsets and trim) | |
| Configurations | `signoff/gigso.toml` (whole macro, kind models), `signoff/gigso_core.toml` (drawn core, kind analog), `mk/crossings.toml` (crossings, outside CI) | `signoff run` |
| Planted faults | `tests/faults/` | `[[fault]]` entries of the configurations |

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDDA, VSSA | supply | 1.8 V (1.62 to 1.98 V) and ground |
| START, STOP | in | edges to compare, high for at least 2 ns in normal mode |
| PD | in | power-down, active high, gates START, STOP and SCLK at their first stage |
| CAL | in | calibration mode, powers the reference pair, strobes the samplers from SCLK and connects the reference mux |
| REFSEL | in | 0 selects REF1, 1 selects REF2 |
| SCLK | in | calibration sample clock, M periods of oscA, rising 360 ps after oscA |
| TRIM[23:0] | in | TRIM[3k+2:3k] for arbiter k, code 4 is nominal, static |
| CODE[7:0], REF | out | sampled outputs, held until the next strobe; REF reads 0 outside CAL |
| VALID | out | rises once all nine samplers have decided, the data clock of the calibration logic; take CODE and REF on its rising edge only |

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
| reversed | column | flag of `gigso_count`, 0 or 1 |
| overflow | column | flag of `gigso_count`, 0 or 1 |

Other header keys (a lot or wafer name, for example) are allowed and ignored. A file must hold all eight arbiters against both references, and a retest writes the whole file again. The `sweeps` key lets us catch a file that lost whole lines in transfer. The procedure rejects a file with a one-line message on stderr and exit code 1 when any of the following holds:

- a header key is missing, a number does not parse, a sweep line has fewer or more than six fields, the sweep total differs from `sweeps`, or the last line has no newline
- an arbiter or refsel is out of range, or the file holds no sweeps
- T_B is not below T_A, Q is not T_B / T_D, or M shares a factor with Q
- an arbiter has no sweep against REF1 or no sweep against REF2
- a sweep is flagged overflow, or flagged reversed with a spacing of more than 2 counts
- the mean spacing from A0 to A7 exceeds their mean count from A0 to A7, which is what swapped oscillators give
- t_7 - t_0 is under 35 ps

The reversed flag is ignored on a sweep whose spacing is 2 counts or less, because an arbiter within two steps of its reference can come out reversed on a good die. Swapped oscillators on a slow die need not flag any sweep, and the A0 to A7 rule catches them.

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

The transistor benches call `offsets_from_counts`, `fitted_grid` and `trim_codes` of the same module on simulated counts. Their short windows have no spacing, so the file rules do not apply there. The files in `tests/cases/` are written by `tests/make_cases.py` from a behavioural model of the arbiters and `gigso_count`.

## Running the checks

The project needs the `signoff` command of this machine, which judges every figure against the specification's locked limits. Only a run whose last line reads SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the last line reads SIGNOFF OPEN. The layout needs Magic, netgen and KLayout, and the benches ngspice and Icarus Verilog, all as installed on this machine.

| Command | What it does | Time on 8 cores |
|---|---|---|
| `make test` | unit tests, the counting-logic testbench, the core layout and its extraction, then `signoff run` on `signoff/gigso_core.toml` and `signoff/gigso.toml` | see CI below |
| `make layout`, `make extract` | draws the core (GDS in `build/layout/`) and extracts it for simulation (`build/extract/`) | 25 s |
| `make calibrate` | offsets bench at tt: bisection offsets, count offsets and their differences, then the trim table written by `python/gigso_trim.py` from the counts | about 11 min |
| `make crossings` | block benches, the core and the function bench at the corner crossings (`doc/crossings.md`) | about 8 min on 4 cores (21 CPU min) |
| `make ref-mismatch` | core bench on the extracted core at tt over 30 mismatch samples, with the sigma of every offset and of the reference pair's average, whose row asks for 0.5 ps or less | about 10 min on 4 cores (34 CPU min) |
| `make step-check` | offsets bench at tt and power-down bench at ff_hot at the benches' step and at half of it, with their differences (bound 0.2 ps and 1 nA) | about 18 min on 3 cores |
| `make strobe-check` | offsets bench at tt with the normal-mode strobe as drawn, 50 ps later and 53 ps earlier, with the change of the bisection offsets (bound 0.5 ps) | about 19 min on 3 cores |
| `make release-check` | offsets bench at ss_cold with the oscillators high for 450 and for 350 ps, with the change of the count offsets (bound 0.5 ps) | about 14 min on 2 cores (22 CPU min) |
| `make sweeps` | one full sweep (Q = 249, M = 1) of every arbiter against REF1 and against REF2 on the whole macro at tt, with the oscillators as specified and swapped, written to `tests/cases/sweep_tt.txt` and `tests/cases/sweep_tt_swapped.txt` and read by `python/gigso_trim.py` | about 28 min on 2 cores (52 CPU min) |
| `python3 python/gigso_trim.py trim counts.txt --out trim.txt` | offsets and trim table of a tester count file | under 1 s |

`.ci/run` installs what the checks use, runs `make test` and then prints `signoff/pending`, the list of every open item.

`make crossings` was last run on the design of commit 09b9b4d (extracted core, schematic blocks), with the strobe as delayed now. Every core and function row was met, the smallest core step being 6.5 ps at ff_1v98_cold against 6 ps, only the strobe's delays moved against the run of commit c8bd7ff, and the sampler at ss_1v62_hot still misses its own check on a tie, as before (Corner crossings, section Failures seen).

The step and strobe checks bisect two halvings further than the sign-off run, down to 0.094 ps, so that a change below their bounds shows. `make step-check` was run on commit 1d5588c (the design as it stands, extracted core with schematic blocks). At 20 ps against 40 ps the bisection offsets moved by at most 0.19 ps, under the 0.2 ps bound, and the power-down current by 0.18 nA (10.18 and 10.36 nA), but one count offset (A3) moved by one cycle of one window (1 ps, a count's own step), so the check fails on that count. `make strobe-check` on commit 1d5588c (extracted core with schematic blocks) passes: moving the strobe 50 ps later moved no bisection offset by more than 0.28 ps, and 53 ps earlier by at most 0.47 ps (A4), against 0.5 ps. `make release-check` was last run on the benches of commit e7becec with the strobe of commit a6701b8 and the reference pair as drawn, and fails: with the oscillators high for 350 ps at ss_cold no window counts every arbiter, because the spines fall before the read (cal_error at ss_cold is open, see Results).

`make sweeps` was run on the design of commit a6701b8 (extracted core, tt, runs `build/signoff/sweeps_tt` and `build/signoff/sweeps_tt_swapped`), whose reference pair was 1.5 times as wide as the one drawn now; the committed count files come from that run. Two earlier runs with the pair at its present widths (the design of commit c8bd7ff, and the same with the strobe of commit a6701b8; files not kept) ended the same way, with spacings of 7 to 16 counts. The trim procedure rejects both count files, so a die with its oscillators connected as specified is rejected too. Its counts stand for offsets of -40, -28, -18, -6, 8, 20, 30 and 40 ps, but on the release race the reference pair reads 1 again 12 to 24 samples before the arbiters, so `gigso_count` flags all 16 sweeps reversed and the procedure stops at the first one (A0 against REF1). The swapped file is rejected on the same flag, and its spacings (-10 to +10 counts against a count of -7 on every arbiter) would meet the A0 to A7 rule as well. At M = 1 VALID can come after the next SCLK where the arbiters release, which lost up to 5 samples of a window.

The CI run of commit 1d5588c on a clean clone took 24.6 minutes of wall time on this machine's 8 cores and 138 CPU minutes (8,305 s of user and system time, measured with `/usr/bin/time`), and ended SIGNOFF PASS for the core and SIGNOFF OPEN for the macro, exit 0, with every bench and both planted faults complete. The CI runs of commits 765f61c and 2c1b972 gave the same figures in 25.0 and 23.5 minutes and 137 and 131 CPU minutes (8,229 and 7,871 s). The trim bench's eight samples took 80 CPU minutes (8.8 to 9.9 each, and 13.5 for sample 5, whose count offsets sit up to 6.2 ps from the bisection so that two arbiters, A4 and A6, were searched a second time), the offsets bench about 11 at each corner, conversion and timing about 5 each and the function bench with its planted fault about 7. Three earlier runs of the benches of commit ad884e2, on the same machine, took 136, 186 and 216 CPU minutes, because the machine's own speed varied by 30 to 60 % between them. Judged by the benches that did not change, this run was about 8 % slower than the first of those, so the smaller search brackets saved about 10 CPU minutes. CI is over the 110 CPU minutes aimed for and the 100 allowed, and would take about 70 to 110 minutes on a 2-core machine (estimated from the CPU time, not run there). The floor is set by the trim bench: four calibration windows and about 40 normal-mode events per sample cannot be cut without dropping a window or a sample, and each costs what the transistor count makes it cost (GIGSO architecture, section Verification time).
