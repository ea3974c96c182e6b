# Corner crossings

GIGSO is signed off at tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C) and ff_hot (ff, 1.98 V, 85 C). Those corners pair slow devices with a low and cold supply and fast devices with a high and hot one. The ranges also allow the crossings, where temperature and supply work against the process, and we run them once by hand before the corners count as closed. These runs are outside CI. `make crossings` repeats all of them in about 8 minutes on 4 cores (21 CPU minutes on commit c8bd7ff, 8 minutes again on the design of commit 09b9b4d) and fails when a run cannot run or a figure is missing. A block that runs and misses its own checks is recorded in the tables below.

The runs below are of the design before the third review, whose arbiters read their mutex nodes through a metastability filter and whose reference pair shared one sampler through an analog mux. `make crossings` has not been rerun on the output stage, samplers and reference select that replaced them.

| crossing | devices | VDDA | temperature | wiring (core) |
|---|---|---|---|---|
| ss_1v62_hot | ss | 1.62 V | 85 C | res and cap low |
| ff_1v98_cold | ff | 1.98 V | -40 C | res and cap high |
| ff_1v62_hot | ff | 1.62 V | 85 C | res and cap high |
| ss_1v98_cold | ss | 1.98 V | -40 C | res and cap low |

The wiring is set against the devices at every crossing, low under ss and high under ff, because the core's offsets come from the ratio of device drive to wire load and that ratio moves furthest when the two disagree. This includes the two crossings where the rule was a free choice (ff_1v62_hot and ss_1v98_cold). Note that signoff applies res and cap by loading the kit's rescap model files. They reach kit resistors and capacitors only, and the extracted core has none, so its wiring capacitors (plain C elements in `build/extract/gigso_core.spice`) keep their extracted values at every crossing. The core runs below are therefore at nominal wiring.

## Blocks (schematic)

Each block bench in `bench/blocks/` is copied to `build/crossings/BENCH.CROSSING.spice` by `mk/crossings.py` with its `.lib`, `.temp` and `.param vsup` lines replaced, and run with `ngspice -b` from the project root, four at a time. The tt row is the deck as committed and serves as the reference. Every bench prints `failed_checks`, the number of its own checks that missed:

| bench | checks |
|---|---|
| arbiter_tb | offset found inside the ±60 ps search, both resolution runs reach a 0.9 V split with tau below 100 ps, filter outputs below 20 % of VDDA while the mutex is still balanced |
| tree_tb | every edge and idle delay found, spine below 10 % of VDDA in power-down, START and STOP trees within 1 ps |
| sampler_tb | all 18 full decisions right, clk to q 90 % within 400 ps, rdy after q at 50 %, part-way rails end at 0 by the end of each 0.5 ns strobe, parked REF reads 0 at every strobe, both latches hold in power-down |
| refmux_tb | every edge through the selected mux within 100 ps, unselected rails and parking move no output by more than 10 %, parked ra low and rb high |
| strobe_tb | no strobe in power-down, at the PD release or after CAL, one strobe per conversion and per SCLK cycle, eight VALID edges, every delay found, taps within 1 ps |

Each row was made by `python3 mk/crossings.py block BENCH:CROSSING` (all of them by one `make crossings` run), with the schematics of commit 09b9b4d. Against the previous run (commit c8bd7ff) only the strobe moved, because a 2 x 1 um gate on its second delay node now sets the normal-mode strobe.

### gigso_arbiter (arbiter_tb)

| crossing | offset (ps) | tau (ps) | 1 ps resolves in (ps) | metastable qa (V) | filter max (V) | failed checks | works |
|---|---|---|---|---|---|---|---|
| tt | -5.83 | 36.0 | 248 | 0.91 | 0.00 | 0 | yes |
| ss_1v62_hot | -7.38 | 50.8 | 385 | 0.84 | -0.02 | 0 | yes |
| ff_1v98_cold | -4.96 | 26.5 | 153 | 0.90 | 0.00 | 0 | yes |
| ff_1v62_hot | -7.19 | 41.9 | 297 | 0.87 | 0.00 | 0 | yes |
| ss_1v98_cold | -5.00 | 33.3 | 220 | 0.96 | -0.01 | 0 | yes |

### gigso_tree (tree_tb)

| crossing | rise delay (ps) | fall delay (ps) | spine rise 20-80 % (ps) | idle delay (ps) | skew (ps) | spine in PD (V) | PD current, pins high (nA) | failed checks | works |
|---|---|---|---|---|---|---|---|---|---|
| tt | 97.4 | 184 | 62.0 | 121 | 0 | 0.002 | 1.51 | 0 | yes |
| ss_1v62_hot | 133 | 239 | 80.6 | 170 | 0 | 0.002 | 2.13 | 0 | yes |
| ff_1v98_cold | 71.5 | 148 | 55.0 | 90.7 | 0 | 0.001 | 1.02 | 0 | yes |
| ff_1v62_hot | 110 | 199 | 69.7 | 114 | 0 | 0.002 | 1.63 | 0 | yes |
| ss_1v98_cold | 91.7 | 179 | 60.0 | 126 | 0 | 0.002 | 1.39 | 0 | yes |

### gigso_sampler (sampler_tb)

| crossing | decision errors | REF errors | clk to q 90 % (ps) | clk to rdy (ps) | REF glitch (V) | q after tie, strobe 4 (V) | PD current (nA) | failed checks | works |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0 | 257 | 261 | 0.07 | 0.009 | 0.05 | 0 | yes |
| ss_1v62_hot | 0 | 0 | 370 | 425 | 0.05 | 0.68 | 0.05 | 1 | no |
| ff_1v98_cold | 0 | 0 | 197 | 174 | 0.03 | 0.000 | 0.07 | 0 | yes |
| ff_1v62_hot | 0 | 0 | 285 | 269 | 0.28 | 0.045 | 0.17 | 0 | yes |
| ss_1v98_cold | 0 | 0 | 241 | 239 | 0.002 | 0.001 | 0.08 | 0 | yes |

### gigso_refmux (refmux_tb)

| crossing | slowest edge (ps) | REF1 to REF2 skew (ps) | lowest held output (V) | parked ra max (V) | parked rb min (V) | idle current (nA) | failed checks | works |
|---|---|---|---|---|---|---|---|---|
| tt | 22.2 | 0.001 | 1.787 | 0.001 | 1.80 | 5.15 | 0 | yes |
| ss_1v62_hot | 28.9 | 0.002 | 1.607 | 0.001 | 1.62 | 7.07 | 0 | yes |
| ff_1v98_cold | 17.1 | 0.000 | 1.968 | 0.001 | 1.98 | 3.62 | 0 | yes |
| ff_1v62_hot | 22.8 | 0.001 | 1.607 | 0.001 | 1.62 | 8.02 | 0 | yes |
| ss_1v98_cold | 21.6 | 0.001 | 1.968 | 0.001 | 1.98 | 4.69 | 0 | yes |

### gigso_strobe with gigso_ready (strobe_tb)

| crossing | strobes, pair 1 | strobes, CAL | VALID edges | spine to clk (ps) | SCLK to clk (ps) | last ready to VALID (ps) | PD current (nA) | failed checks | works |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 5 | 8 | 626 | 243 | 226 | 0.06 | 0 | yes |
| ss_1v62_hot | 1 | 5 | 8 | 947 | 347 | 363 | 0.09 | 0 | yes |
| ff_1v98_cold | 1 | 5 | 8 | 439 | 188 | 160 | 0.09 | 0 | yes |
| ff_1v62_hot | 1 | 5 | 8 | 652 | 271 | 246 | 0.38 | 0 | yes |
| ss_1v98_cold | 1 | 5 | 8 | 623 | 231 | 218 | 0.09 | 0 | yes |

## Drawn core (extracted)

The core bench (`bench/core.spice`, the core alone driven through 150 Ohm) runs on the extracted netlist at each crossing from `mk/crossings.toml`. Its row `crossing_core_step_min` asks for a smallest step of at least 6 ps. Each row was made by `make crossings` on commit 09b9b4d, with the layout last changed in commit 4a8a77f (6 um input pfets, A4 to A7 drawn as mirror images of A3 to A0, 277.88 x 50.46 um) and extracted by `make extract`, which since commit e7becec sorts the capacitors and passes the finger count of merged devices.

| crossing | A0 (ps) | A7 (ps) | reference zero (ps) | smallest step (ps) | largest step (ps) | works |
|---|---|---|---|---|---|---|
| ss_1v62_hot | -44.8 | 45.2 | 0.00 | 10.9 | 14.0 | yes |
| ff_1v98_cold | -28.9 | 29.2 | 0.00 | 6.5 | 10.0 | yes |
| ff_1v62_hot | -38.1 | 37.4 | 0.06 | 8.13 | 12.6 | yes |
| ss_1v98_cold | -32.1 | 32.3 | 0.00 | 8.38 | 9.75 | yes |

Every crossing meets the row. The fast cold crossing is still the tightest: the offsets shrink to -28.9 to +29.2 ps there and the smallest step, between A1 and A2, is 6.5 ps, 0.5 ps above the row (A5 to A6 is 7.0 ps). The previous layout (commit 7a99341) gave 5.88 ps there. The sign-off corners give 8.75, 8.75 and 8.0 ps at tt, ss_cold and ff_hot (CI run of commit d131b63, same layout). Because the mirrored core is symmetric, the reference zero stays within one bisection step (0.06 ps) of 0 at every crossing.

## Whole circuit (schematic blocks, extracted core)

The function bench (`bench/function.spice`, 17 skews from -64 to +64 ps and a PD release with both pins high) runs at the two worst crossings, with the row `crossing_function` asking for no code errors. On the slow side ss_1v62_hot is clearly worse than ss_1v98_cold: every block is slower there and the arbiter regenerates with tau 51 ps against 33 ps. On the fast side ff_1v62_hot was chosen over ff_1v98_cold. At ff_1v98_cold every block is simply faster, while at ff_1v62_hot the arbiter needs 46 % of the strobe delay to resolve a 1 ps input (297 of 652 ps, against 35 % at ff_1v98_cold and 40 % at tt), leakage is highest (strobe 0.38 nA, reference mux 8.0 nA) and the parked REF output glitches to 0.28 V. Each row was made by `make crossings` on commit 09b9b4d, with the core extracted as above.

| crossing | code errors | works |
|---|---|---|
| ss_1v62_hot | 0 | yes |
| ff_1v62_hot | 0 | yes |

## Failures seen

- **Sampler decides a tie late at 1.62 V.** With both rails low, as an undecided arbiter leaves them, the sampler at ss_1v62_hot still has q at 0.68 V at the end of the 0.5 ns strobe (`build/crossings/sampler_tb.ss_1v62_hot.log`, `part_end4_v`). In an earlier run q fell through half supply about 0.45 ns after the clock edge and reached 0.09 V only at 0.6 ns, after the strobe had ended, with rdy rising at the same time. The latch still ends at 0. A reset bleeder of 0.7 um mends this but moves the calibration thresholds (`doc/failures.md`), so the sampler keeps 0.5 um.
- The run on the layout of commit 7a99341 found the core's smallest step at ff_1v98_cold at 5.88 ps, below the 6 ps row. The mirrored layout gives 6.5 ps.
- An earlier run on the layout of commit 2b99cb9 (594 x 27 um, the first grading) found the conversion range wider than ±64 ps at ss_1v62_hot, with two code errors; the current grading and layout no longer do.

Not failures, but worth a look: at ff_1v62_hot the parked REF sampler's q rises to 0.28 V (17 % of VDDA) while it decides, against 0.07 V at tt, and at ff_1v98_cold, ff_1v62_hot and ss_1v98_cold rdy rises before q reaches 90 % (still after q passes 50 %).

## What was not run

- The function bench at ss_1v98_cold.
- Any run with the extracted wiring capacitance scaled to its high or low end, for the reason given at the top.
- The block benches at the sign-off corners ss_cold and ff_hot, apart from the one sampler run at ss_cold quoted above.
- The offsets, timing, power and power-down benches at the crossings.
