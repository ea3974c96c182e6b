# Corner crossings

GIGSO is signed off at tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C) and ff_hot (ff, 1.98 V, 85 C). Those corners pair slow devices with a low and cold supply and fast devices with a high and hot one. The ranges also allow the crossings, where temperature and supply work against the process, and we run them once by hand before the corners count as closed. These runs are outside CI. `make crossings` repeats all of them in about 8 minutes on 4 cores (8 min 20 s and 26 CPU minutes on commit 0d5fb27) and fails when a run cannot run or a figure is missing. A block that runs and misses its own checks is recorded in the tables below.

Every table below comes from one `make crossings` run on commit 0d5fb27, the design of commit 062725a (an inverter output stage on every mutex node, one sampler per reference with REF selected after the latches, ready from the split of the latch nodes, a separate clock for the reference samplers). The blocks are simulated from their schematics and the core from its extracted layout.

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
| arbiter_tb | offset found inside the ±60 ps search, both resolution runs reach a 0.9 V split with tau below 100 ps, both outputs above half of VDDA while the mutex is still balanced |
| tree_tb | every edge and idle delay found, spine below 10 % of VDDA in power-down, START and STOP trees within 1 ps |
| sampler_tb | all 18 full decisions right, clk to q 90 % within 400 ps, rdy after q at 50 %, part-way rails end at 0 by the end of each 0.5 ns strobe, an unclocked reference sampler holds its bit and reads ready at every strobe, both latches hold in power-down |
| sampler_tie_tb | with both inputs at one level (ground, a quarter, half, three quarters and all of VDDA, and 30 mV apart at half) every sampler splits within a 450 ps strobe and none raises ready before its split |
| refmux_tb | REF follows REF1's sampler with REFSEL low and REF2's with it high and reads 0 outside CAL and in power-down, PD overrides CAL and holds calen and run low |
| strobe_tb | no strobe in power-down, at the PD release or after CAL, one strobe per conversion and per SCLK cycle, the reference samplers' clock in CAL only, eight VALID edges, every delay found, taps within 1 ps |

### Bench changes since the last run

The last crossing run (commit 09b9b4d) was on the design whose arbiters read their mutex nodes through a metastability filter and whose reference pair shared one sampler through an analog mux. Where a bench checked a node or behaviour of that design, the check now looks at its equivalent in the present circuit, and every other check is as it was:

- arbiter_tb asked for both filter outputs below 20 % of VDDA while the mutex was balanced. It now asks for both output-stage outputs above half of VDDA, which is what an undecided arbiter must show the sampler (commit 062725a).
- refmux_tb checked the analog mux on the reference rails. It was rewritten for the digital select after the reference samplers and the enables it makes (commit 062725a). sampler_tie_tb was added in the same commit.
- sampler_tb had a REF sampler parked by the mux (inputs at 0 and VDDA) and clocked with the code samplers, and asked for q at 0 at every strobe. A reference sampler is now clocked only in CAL, so the bench gives it one read of "START won" on its own clock, then holds its clock and enable low with both inputs at VDDA, and asks that it keeps q at 1 and reads ready at every code strobe (commit 0d5fb27). REF reading 0 outside CAL is now checked in refmux_tb.
- strobe_tb loaded clk with nine sampler clocks and let the REF sampler's ready follow clk. The load is now eight code samplers on clk (80 fF) and two reference samplers on clkref (20 fF). The reference samplers' ready follows clkref after 200 ps and reads high outside CAL, as their enable makes it, so the last ready to VALID is timed from the code samplers' ready in normal mode. VALID is held until the next sampler clock, so its fall is timed from that clock. The strobe counts now include clkref, which must fire once per SCLK cycle in CAL and never outside it (commit 0d5fb27).

### gigso_arbiter (arbiter_tb)

| crossing | offset (ps) | tau (ps) | 1 ps resolves in (ps) | metastable qa (V) | lower output, balanced (V) | failed checks | works |
|---|---|---|---|---|---|---|---|
| tt | -6.07 | 47.9 | 187 | 0.91 | 0.97 | 0 | yes |
| ss_1v62_hot | -7.75 | 67.3 | 310 | 0.83 | 0.54 | 1 | no |
| ff_1v98_cold | -5.15 | 35.9 | 107 | 0.92 | 1.65 | 0 | yes |
| ff_1v62_hot | -7.52 | 56.3 | 240 | 0.87 | 0.86 | 0 | yes |
| ss_1v98_cold | -5.15 | 41.1 | 159 | 0.96 | 1.05 | 0 | yes |

### gigso_tree (tree_tb)

| crossing | rise delay (ps) | fall delay (ps) | spine rise 20-80 % (ps) | idle delay (ps) | skew (ps) | spine in PD (V) | PD current, pins high (nA) | failed checks | works |
|---|---|---|---|---|---|---|---|---|---|
| tt | 97.4 | 184 | 62.0 | 121 | 0 | 0.002 | 1.51 | 0 | yes |
| ss_1v62_hot | 133 | 239 | 80.6 | 170 | 0 | 0.002 | 2.13 | 0 | yes |
| ff_1v98_cold | 71.5 | 148 | 55.0 | 90.7 | 0 | 0.001 | 1.02 | 0 | yes |
| ff_1v62_hot | 110 | 199 | 69.7 | 114 | 0 | 0.002 | 1.63 | 0 | yes |
| ss_1v98_cold | 91.7 | 179 | 60.0 | 126 | 0 | 0.002 | 1.39 | 0 | yes |

### gigso_sampler (sampler_tb)

| crossing | decision errors | reference sampler errors | clk to q 90 % (ps) | clk to rdy (ps) | reference sampler rdy, lowest (V) | q after tie, strobe 4 (V) | PD current (nA) | failed checks | works |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0 | 282 | 224 | 1.74 | 0.036 | 0.05 | 0 | yes |
| ss_1v62_hot | 0 | 0 | 414 | 350 | 1.53 | 1.58 | 0.06 | 2 | no |
| ff_1v98_cold | 0 | 0 | 213 | 157 | 1.97 | 0.000 | 0.08 | 0 | yes |
| ff_1v62_hot | 0 | 0 | 313 | 241 | 1.58 | 0.20 | 0.25 | 1 | no |
| ss_1v98_cold | 0 | 0 | 262 | 210 | 1.89 | 0.004 | 0.08 | 0 | yes |

### gigso_sampler with equal inputs (sampler_tie_tb)

Times are from the clock edge, for the sampler with both inputs at half of VDDA.

| crossing | latch split (ps) | ready (ps) | samplers undecided | ready before split | failed checks | works |
|---|---|---|---|---|---|---|
| tt | 223 | 335 | 0 | 0 | 0 | yes |
| ss_1v62_hot | 320 | 524 | 0 | 0 | 0 | yes |
| ff_1v98_cold | 159 | 227 | 0 | 0 | 0 | yes |
| ff_1v62_hot | 270 | 374 | 0 | 0 | 0 | yes |
| ss_1v98_cold | 182 | 306 | 0 | 0 | 0 | yes |

### gigso_refmux (refmux_tb)

| crossing | select errors | REF1 sampler to REF (ps) | CAL to calen (ps) | calen in PD (V) | run in PD (V) | PD current (nA) | failed checks | works |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 194 | 760 | 0.000 | 0.000 | 0.02 | 0 | yes |
| ss_1v62_hot | 0 | 290 | 1083 | 0.000 | 0.005 | 0.39 | 0 | yes |
| ff_1v98_cold | 0 | 171 | 561 | 0.000 | 0.000 | 0.03 | 0 | yes |
| ff_1v62_hot | 0 | 247 | 791 | 0.000 | 0.001 | 0.06 | 0 | yes |
| ss_1v98_cold | 0 | 177 | 708 | 0.000 | 0.000 | 0.02 | 0 | yes |

### gigso_strobe with gigso_ready (strobe_tb)

| crossing | strobes, pair 1 | strobes, CAL | reference clocks, CAL | VALID edges | spine to clk (ps) | SCLK to clk (ps) | last ready to VALID (ps) | PD current (nA) | failed checks | works |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 5 | 5 | 8 | 632 | 251 | 251 | 0.07 | 0 | yes |
| ss_1v62_hot | 1 | 5 | 5 | 6 | 956 | 359 | 369 | 0.10 | 1 | no |
| ff_1v98_cold | 1 | 5 | 5 | 8 | 444 | 195 | 201 | 0.10 | 0 | yes |
| ff_1v62_hot | 1 | 5 | 5 | 8 | 659 | 280 | 299 | 0.46 | 0 | yes |
| ss_1v98_cold | 1 | 5 | 5 | 8 | 630 | 238 | 229 | 0.10 | 0 | yes |

## Drawn core (extracted)

The core bench (`bench/core.spice`, the core alone driven through 150 Ohm) runs on the extracted netlist at each crossing from `mk/crossings.toml`. Its row `crossing_core_step_min` asks for a smallest step of at least 6 ps. The layout is that of commit 062725a (286.0 x 51.0 um as `make layout` draws it), extracted by `make extract` in the same run.

| crossing | A0 (ps) | A7 (ps) | reference zero (ps) | smallest step (ps) | largest step (ps) | works |
|---|---|---|---|---|---|---|
| ss_1v62_hot | -43.3 | 44.2 | 0.00 | 10.3 | 13.9 | yes |
| ff_1v98_cold | -28.1 | 28.1 | 0.06 | 6.63 | 9.13 | yes |
| ff_1v62_hot | -37.1 | 36.9 | 0.00 | 7.88 | 12.6 | yes |
| ss_1v98_cold | -30.9 | 30.9 | 0.00 | 8.13 | 9.75 | yes |

Every crossing meets the row. The fast cold crossing is still the tightest: the offsets shrink to -28.1 to +28.1 ps there and the smallest step, between A5 and A6, is 6.63 ps, 0.63 ps above the row (A1 to A2 is 7.0 ps). Because the mirrored core is symmetric, the reference zero stays within one bisection step (0.06 ps) of 0 at every crossing.

## Whole circuit (schematic blocks, extracted core)

The function bench (`bench/function.spice`, 17 skews from -64 to +64 ps and a PD release with both pins high) runs at the two worst crossings, with the row `crossing_function` asking for no code errors. On the slow side ss_1v62_hot is clearly worse than ss_1v98_cold: every block is slower there and the arbiter regenerates with tau 67 ps against 41 ps. On the fast side ff_1v62_hot is kept over ff_1v98_cold. At ff_1v98_cold every block is simply faster, while at ff_1v62_hot the arbiter needs 36 % of the strobe delay to resolve a 1 ps input (240 of 659 ps, against 24 % at ff_1v98_cold and 30 % at tt) and leakage is highest (strobe 0.46 nA).

| crossing | code errors | works |
|---|---|---|
| ss_1v62_hot | 0 | yes |
| ff_1v62_hot | 0 | yes |

## Failures seen

Four blocks miss their own checks at a crossing. Each miss is kept in its bench and listed here.

- **Arbiter output stage at ss_1v62_hot.** While the mutex is still balanced the lower output stands at 0.54 V, below half of VDDA (0.81 V), so an undecided arbiter does not show both outputs high there (`output_min_v`). This is the miss the same bench shows at ss_cold (0.46 V), and it has the same cause, the 1.5 um low-Vt pull-up chosen against power at tt (Design failures, section The low-Vt output stage against power at tt). The core and the function bench at that crossing still meet their rows.
- **Sampler at ss_1v62_hot.** q reaches 90 % 414 ps after the clock, against 400 ps, and a tie breaks toward 1: with both inputs at half of VDDA, at 0 V and at 0.7 of VDDA, q ends the 0.5 ns strobe at 1.52, 1.58 and 1.61 V instead of near 0. The run of commit 09b9b4d gave 370 ps and 0.68 V for the tie at 0 V. A copy of the sampler with the ready detector at its earlier sizes (0.42 um devices on setb and resetb, run by hand at this crossing) gives 370 ps and ties at 0.64, 0.68 and 0.49 V, so most of the change is the load of the wider detector on the latch nodes (Design failures, section The ready detector slowed the sampler at ss, 1.62 V, 85 C).
- **Sampler at ff_1v62_hot.** With both inputs at half of VDDA and at 0 V, q is still at 0.17 and 0.20 V when the strobe ends, above the 10 % the bench allows (0.16 V). It was 0.045 V at 0 V in the run of commit 09b9b4d.
- **Strobe bench at ss_1v62_hot.** VALID rises on the first conversion and in every CAL cycle, but not on the second and third conversions, so the bench counts 6 VALID edges of 8. VALID is held until the next sampler clock, and the bench's stand-in for the code samplers raises ready 150 ps after that clock, so rdy is high again before VALID has fallen. The bench of commit 768934f, whose REF sampler ready followed clk after 200 ps, gave 8 edges here (run by hand). At ss_cold, run by hand while sizing the edits of the strobe check, the bench misses the same check with either stand-in (6 edges with the present one, 5 with the old). The real samplers are slower than the stand-in. In the function bench of this run at ss_1v62_hot, rerun with VALID saved, every one of the 17 conversions gives a VALID pulse: VALID falls 312 to 342 ps after each sampler clock and rdy rises 553 to 589 ps after it, 211 ps later at the least. The design therefore meets the behaviour the check stands for at this crossing, with about 0.2 ns to spare, but the bench misses it and stays listed.

Earlier runs found two failures that the current design no longer shows. On the layout of commit 7a99341 the core's smallest step at ff_1v98_cold was 5.88 ps, below the 6 ps row. On the layout of commit 2b99cb9 (594 x 27 um, the first grading) the conversion range at ss_1v62_hot was wider than ±64 ps, with two code errors.

Not failures, but worth a look: at every crossing and at tt the sampler's rdy now rises before q reaches 90 % (for example 224 against 282 ps at tt), though still after q passes half of VDDA.

## What was not run

- The function bench at ss_1v98_cold and ff_1v98_cold.
- Any run with the extracted wiring capacitance scaled to its high or low end, for the reason given at the top.
- The block benches at the sign-off corners ss_cold and ff_hot, apart from the strobe bench at ss_cold quoted above. The arbiter and tie benches were run there by hand on commit 062725a (README, sections Arbiter and reference pair and Running the checks).
- The offsets, timing, power and power-down benches at the crossings.
