# GIGSO architecture

GIGSO is a sampling-offset flash TDC for the SKY130 microcontroller line. Eight cross-coupled NAND arbiters compare the rising edges of START and STOP. Each arbiter is unbalanced on purpose by its input-device widths, so it flips at its own skew (its offset), and the eight sampled outputs form a thermometer code over about -35 to +35 ps. A symmetric reference arbiter pair lets the production tester measure every offset with two free-running oscillators and a cycle counter, and a 3-bit trim per arbiter then pulls the offsets onto their grid.

This is the design as it stands. It started from the plan reviewed before design work, and the review of the first cut changed the arbiter, the sampler, the reference pair, the strobe timing and VALID (rows D1 to D8 of `doc/design_review.rst`).

Skew is d = t(STOP) - t(START) at the macro pins, at 50 % of VDDA. CODE[k] is 1 when START wins at arbiter k, which happens when d > t_k. Offsets are always referred to the pins. The nominal grid is t_k = -31.5 + 9k ps (k = 0 to 7). With every trim at mid code the arbiters sit about 1.2 ps below it at the typical corner, half a trim step, so that the trim reaches as far up as down from the nominal grid.

## Block diagram

```
          PD                                               SCLK (CAL)   PD
          |                                                   |          |
 START --[tree S]==spine S==+==> core (START side)       [strobe: self-timed | SCLK]--> clk
 STOP  --[tree P]==spine P==+==> core (STOP side)                         ^
                            +--> strobe AND                               |
   +------------------------------------------+                           |
   | gigso_core, drawn: dummy A0..A3 REF1 REF2 |--ya/yb-->[9 samplers]--> CODE[7:0], REF
   | A4..A7 dummy, shielded spine pair inside  |  [ref mux, REFSEL, CAL]     |
   +------------------------------------------+                ready x9 -->[gigso_ready]--> VALID
```

## Blocks

| Block | Source | Contents |
|---|---|---|
| Buffer tree | spice/gigso_tree.spice | PD gate, taper, and the spine driver. START and STOP use two identical instances, each feeding its spine at the centre of the core. |
| Arbiter | spice/gigso_arbiter.spice | NAND mutex with graded input nfets, 6 um input pfets, low-Vt cross-coupled pfets, a 3-bit trim on the A-side internal node, a fixed load on the B side, and a metastability filter. |
| Arbiter core | spice/gigso_core.spice, layout/gigso_core.tcl | A0 to A3 with START on input A, A4 to A7 their mirror images with STOP on input A, the reference pair at the centre, a dummy at each end, and the START/STOP spine pair. This is the drawn block. |
| Reference mux | spice/gigso_refmux.spice | CAL and REFSEL select REF1 straight or REF2 rail-swapped, so REF means "START won" for both. Outside CAL it parks the REF sampler's inputs apart, so REF reads 0. |
| Sampler | spice/gigso_sampler.spice | StrongARM latch on the filtered arbiter outputs, NAND SR latch, output driver, ready detect. Nine instances. |
| Ready | spice/gigso_ready.spice | AND of the nine samplers' ready outputs, the source of VALID. |
| Strobe | spice/gigso_strobe.spice | Self-timed strobe (AND of the two spines, armed only after both pins were seen low since PD fell), SCLK in CAL, strobe buffer, VALID buffer. |
| Top | spice/gigso.spice | Instances and pins only. Estimated wire loads outside the drawn core live in spice/gigso_wires.spice. |

## Arbiter

After both inputs rise, each mutex node falls to the metastable level and the cross-coupled pair regenerates from there. Regeneration is fast only if both device types still conduct well at that level. Below 1.8 V and at -40 C a standard or high-Vt pfet barely conducts at mid-rail, so the first cut's hvt pfets against wide nfets put the metastable point near 0.5 V and regenerated with a time constant near 200 ps. The cross-coupled pfets are now pfet_01v8_lvt at L = 0.35 um (8 um), against 5 um cross-coupled nfets and 20 um footers. Every terminal of these pfets sits at VDDA in power-down, so they leak nothing, and they are the only low-Vt devices in the macro. The plan used no low-Vt device, so this is a departure from it, made for the regeneration speed at ss_cold. The 6 um input pfets are standard Vt: in power-down their gates sit at ground on the low spines while drain and source sit at VDDA, so they see no drain-source voltage. The power-down bench measures the whole macro (10.2 nA at ff_hot, CI run of commit ad884e2, extracted core with schematic blocks) and does not break it down device by device, so it does not show this rule per device. The arbiter block bench (`bench/blocks/arbiter_tb.spice`, a symmetric 3 um arbiter) gives:

| Corner | tt | ss, -40 C, 1.62 V | ff, 85 C, 1.98 V |
|---|---|---|---|
| Metastable level | 0.91 V | 0.80 V | 0.98 V |
| Regeneration time constant | 36 ps | 52 ps | 35 ps |
| 1 ps from the offset to 0.9 V at the filter, after the inputs | 250 ps | 374 ps | 210 ps |

The output stage is a metastability filter. Each output pfet takes its source from the other mutex node, so ya rises only once qb stands a pfet threshold above qa, and an undecided mutex reads neither side (both outputs low). The filter pfets are standard Vt at L = 0.25 um, which leak a few pA in power-down where they hold VDDA across them, and whose lower threshold lets a decided arbiter show itself sooner than an hvt filter would.

The grading is carried by the input nfets (A0 4.60 and 1.91 um, A1 4.06 and 2.17 um, A2 3.55 and 2.47 um, A3 3.13 and 2.82 um on inputs A and B). A4 to A7 are A3 to A0 with START and STOP exchanged, outputs included, so each arbiter keeps its wide input on side A. The grading was set on the extracted core: the drawn cells add 14 to 17 fF of wiring to each mutex node, which makes every offset about 1.5 times its schematic value, so the schematic alone grades the array too weakly. The core bench (`bench/core.spice`, the core alone driven through 150 Ohm) puts the extracted offsets at -35.2, -25.1, -16.3, -5.2, 4.9, 16.2, 24.9 and 35.4 ps at tt, with smallest steps of 8.75, 8.5 and 7.9 ps at tt, ss_cold and ff_hot, and the reference pair's zero at 0 (`signoff run signoff/gigso_core.toml` on the mirrored layout, before CI). The trim is a 3-bit binary bank of switches and 0.5 um long MOS loads on the side-A node between the input and cross-coupled nfets, so it never loads a spine. A node behind a narrow input device responds less to the same load, so the trim unit grows from 1.6 um on A0 to 2.15 um on A3. A higher code lowers the offset of A0 to A3 and raises that of A4 to A7, by -2.34, -2.29, -2.29, -2.32, +2.32, +2.27, +2.21 and +2.25 ps a code on the extracted core at tt (core bench at codes 0 and 7). Side B carries a fixed load of about 3.5 trim units, set per arbiter on the extracted core so that the untrimmed offsets sit half a step inside the grid.

The input pfets are the only pull-up of a mutex node that has just won. In calibration at 1 GHz the next race comes about 0.45 ns after the release at ss_cold, and with 2.5 um input pfets a drawn node was back only to about 1.4 V by then, so the race leaned toward the last winner by up to 17 ps (`doc/failures.md`). They are 6 um on every arbiter and 18 um on the reference pair. Their gates add about 60 fF to each spine, which costs about 0.4 uW at 1 MS/s.

## Reference pair

REF1 takes START on input A, REF2 takes STOP on input A, and both carry the mid-code load on both sides, so each is symmetric by construction. Counting against REF1 and against REF2 and averaging cancels the pair's systematic asymmetry. The random part enters as (o1 - o2) / 2. Each reference has 9 um input nfets, 18 um input pfets and 24 um cross-coupled pfets, drawn in fingers of at most 4 um. A 30-sample mismatch run of the extracted core at tt (`make ref-mismatch`) gives 0.71 and 0.78 ps sigma for the two references and 0.51 ps for their average, against 0.5 ps. Earlier runs saw no gain from a wider pair, because the extracted netlist merged the fingers of each device (M = N) and the kit scaled the mismatch by the area of one finger; the extraction now passes mult = N as well. With every width of the pair 1.5 times larger the average came to 0.39 ps, but its inputs loaded the spines so much that A7 no longer decided for START by the calibration read at ss_cold. Widening only the cross-coupled devices and footers gave 0.67 ps, so the input devices carry most of the pair's mismatch. The pair stays as it was, and the 0.5 ps is missed by 0.01 ps. Both are switched off outside CAL by their footers, which are outside the edge path. In the layout REF2 is the mirror image of REF1, with identical taps on both inputs.

## Sampler, REF and VALID

The samplers take the filter outputs, which sit at a rail once an arbiter has decided. Their two bleeders differ (0.42 and 0.7 um), so an input that reads neither side, which only an undecided arbiter gives, is read as 0 within the strobe. A decided arbiter puts one input at the rail, far beyond that imbalance, so the samplers carry no bias into any resolved threshold, where the first cut's 0.2 V bias raised every normal-mode threshold.

Outside CAL the reference pair idles with both filter outputs low. The mux then opens both paths and holds the REF sampler's inputs apart, so REF reads 0 in normal mode.

VALID rises once all nine samplers have decided: each sampler's ready output goes through a NAND3/NOR3 tree (gigso_ready) and the VALID buffer. So CODE and REF are settled at VALID even when a sampler reads an undecided arbiter and takes the whole strobe to decide. Measured from the sampler clock on the schematic: 0.53 ns at tt, 0.84 ns at ss_cold and 0.40 ns at ff_hot.

## Normal operation

START and STOP rise within about 50 ps of each other and stay high for at least 2 ns. The trees deliver both edges to every arbiter. The self-timed strobe fires the samplers after the later spine edge through four slow inverters, the second of them loaded by a 2 um x 1 um gate (0.61 ns at tt, 1.05 ns at ss_cold, 0.45 ns at ff_hot, one event on the whole circuit with the extracted core), each StrongARM reads its arbiter and the SR latch holds the bit. At 0.45 ns at tt an arbiter within about 2 ps of its offset was still resolving, and a strobe 56 ps earlier moved every bisection offset by 1 to 2 ps (`make strobe-check`), so the strobe now waits until the threshold no longer depends on it. The reference pair is unpowered and REF reads 0.

## Calibration

The tester drives START from oscA (T_A = 1 ns) and STOP from oscB (T_B = 996 ps), both high for about 450 ps, so d falls by T_D = 4 ps every cycle and its phase repeats after Q = T_B / T_D = 249 samples. Arbiter k switches from 1 to 0 when d falls below t_k, and the selected reference does so at t_ref. The signed count c_k = n_ref - n_k gives t_k - t_ref = c_k T_D, and the offset estimate is t_k = T_D (c_k(REF1) + c_k(REF2)) / 2. The START-to-STOP skew of the trees at the core's feed is not cancelled and shifts every calibrated offset, so the trees are identical and equally loaded.

In calibration the samplers fire on SCLK = oscA / M (M = 7 in silicon, M = 1 in the transistor benches). The tester places SCLK 360 ps after oscA at the pins. The read must come after the arbiters have decided and before the earlier spine falls, which at ss_cold leaves little room: the drawn arbiters need about 0.45 ns after the later spine edge to decide an input 10 ps from their offset, and the trees hold the spines high about 0.55 ns for oscillators high 0.45 ns, less |d| for the earlier one. At ss_cold the read comes 0.44 to 0.49 ns after the later spine edge (probe of a window on the extracted core, SCLK 350 ps after oscA). A mutex node that has just won must be back at the rail by the next race, 0.45 ns after the release at ss_cold, which sets the 6 um input pfets.

At tt and ff_hot the count offsets agree with the bisection within 2.4 and 0.9 ps (CI run of commit 1d5588c). At ss_cold they do not yet. The graded arbiters are still settling at the read, while the normal-mode strobe reads them 1.05 ns after the later edge, so the count offsets are squeezed toward the reference and differ from the bisection by up to 10.3 ps (A0 counted at -30 ps against -40.3 ps bisected). cal_error at ss_cold is open (`doc/failures.md`).

gigso_count (rtl/gigso_count.sv) holds one signed 12-bit counter, clocked by VALID. After reset, or a step to another arbiter or REFSEL, a sweep opens at the first sample in which REF and the selected arbiter both read 1 and lasts exactly Q samples. It records the 0-to-1 spacing too and flags reversed sweeps. The Python procedure (python/gigso_trim.py) averages the counts into offsets and writes the trim table, code_k = 4 + round((target_k - t_k) / step), with the target a grid of one gain and one shift fitted to the eight offsets.

The transistor benches use M = 1 and four windows: REF1 at start phases 0 and 2 ps, REF2 at 1 and 3 ps. At the slow corner, where the offsets spread widest, each window opens at d = +62 ps and runs 32 cycles; elsewhere it opens at +50 ps and runs 26 cycles, so it ends as far below zero as it started above. Every arbiter must read 1 at the start of a window and 0 at its end, or the bench fails. Eight copies of gigso_count, one per arbiter, count in one d_cosim instance. The bisection that follows starts from the same run's counts, +/-12 ps at the slow corner and +/-6 ps elsewhere, and halves down to 0.375 ps, with one normal-mode event (both pins high 2.05 ns) every 3 ns. An arbiter whose bracket never turns is searched once more, +/- the same bracket around the edge it ran into, so a count up to twice the bracket from its bisection still gives an offset. Events 2 ns apart would save 13 % of the search but move offsets by up to 0.5 ps, because the arbiters have not recovered from the last race.

## Budgets

| Quantity | Typical | Slow, -40 C, 1.62 V | Fast, 85 C, 1.98 V | Limit |
|---|---|---|---|---|
| Offset step, untrimmed | 9 ps | 6.5 ps or more | 8 ps or more | 6 to 18 ps, stretch 8 ps fast |
| Regeneration time constant | 36 ps | 52 ps | 35 ps | 50 ps aimed at ss_cold |
| Trim step, range | 2.2 to 2.35 ps a code, about -7 to +9 ps from code 4 (A0 to A3 down with the code, A4 to A7 up) | | | covers 3 sigma of mismatch (1.1 to 2.0 ps sigma per arbiter, extracted) |
| Reference pair average, mismatch sigma | 0.51 ps (extracted, 30 samples, `make ref-mismatch`) | | | 0.5 ps |
| Tree skew at the core feed | under 0.01 ps systematic (offsets bench, extracted, mirrored core), 0.3 ps sigma | same | same | |
| Calibration error in the benches (four windows) | quantisation 1.5 worst case (0.5 sigma), mode difference 0.2, tree skew 0.5, pair zero 0.2, margin 0.1 | same | same | 5 ps, 2.5 ps aimed extracted |
| Calibration error of the model (256 sweeps, phase steps of T_D / 4) | quantisation 0.3, pair 0.5, tree skew 0.3, noise 0.1 ps RMS, total 0.7 ps | | | 2 ps RMS |
| STOP to CODE valid at 4 ps from an offset | 0.6 ns before the strobe moved 0.16 ns later, not rerun | 1.55 ns (CI run of commit 1d5588c); VALID follows about 0.55 ns later | 0.5 ns before the strobe moved 0.09 ns later, not rerun | 2 ns slow |
| Power-down current | | | 10.2 nA (CI run of commit 1d5588c); not yet counted device by device | 100 nA |
| Logic clock | 7 ns | 7 ns, ss_n40C_1v60 | 7 ns, ff_n40C_1v95 | no negative slack, 5 % derate |

Every bench drives START, STOP and SCLK through 1 kOhm and 20 fF with 50 ps edges and loads each output with 10 fF.

## Verification time

CI runs every transistor row on the whole macro: 755 transistors, 312 of them in the extracted core, each a BSIM4 instance of the kit with its body resistor network. One calibration cycle at 1 GHz takes about 100 time points and a normal-mode event about 200 (3 ns slots), at about 3 Newton iterations each, and device evaluation is 70 % of the time. A trim sample needs four windows of 26 cycles and about 40 events of the search, and an offsets run four windows and about 45 events, so the trim bench's eight samples take about 80 CPU minutes and CI as a whole about 138 (CI run of commit 1d5588c, against 110 aimed for). No window, sample or corner can go without dropping a row's coverage.

| Tried to save time | Gain | Why not kept |
|---|---|---|
| Normal-mode events 2 ns apart (1.6 ns) | 13 % (21 %) of the search | offsets moved by up to 0.5 ps (0.75 ps), because the arbiters had not recovered from the last race |
| Charge tolerance 1e-13 instead of 1e-14 | half of every run | counts moved by one or two cycles |
| Charge tolerance 3e-14 | a quarter | one count moved at tt, and at ss_cold two windows missed their restart and counted on |
| Truncation tolerance 2 to 100 | none | the step is set by the charge tolerance here |
| Smooth source edges instead of linear ramps | none | the rejected steps come from inside the circuit |
| Seeded brackets of +/-6 ps (+/-12 at ss) with a second pass, halved to 0.375 ps | about 10 CPU minutes | kept |

The model, gigso_cal's bench and the flow are planned at about 12 CPU minutes more. The budget stays open in `signoff/pending`.

## Layout

The core is drawn by one Magic Tcl script from the kit's device generators (`make layout`), which takes every width and length from the schematic. The twelve cells sit in one row with REF1 and REF2 in the middle as mirror images, and dummies at both ends. START and STOP run as a shielded pair along the row, fed at the centre, where they cross over, so the right half is the mirror image of the left with START and STOP exchanged: A_(7-k) is the mirror of A_k and both spines carry identical loads. Trim devices sit inside each arbiter cell.

The simulated netlist comes from Magic with the fingers of each device merged (`make extract`, layout/gigso_extract.tcl). Magic's unmerged netlist holds four times as many transistors and simulates four times slower, with the same capacitance. Only capacitance is extracted.
