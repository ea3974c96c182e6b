# GIGSO architecture

GIGSO is a sampling-offset flash TDC for the SKY130 microcontroller line. Eight cross-coupled NAND arbiters compare the rising edges of START and STOP. Each arbiter is unbalanced on purpose by its input-device widths, so it flips at its own skew (its offset), and the eight sampled outputs form a thermometer code over about -35 to +35 ps. A symmetric reference arbiter pair lets the production tester measure every offset with two free-running oscillators and a cycle counter, and a 3-bit trim per arbiter then pulls the offsets onto their grid.

This is the design as it stands. It started from the plan reviewed before design work. The review of the first cut changed the arbiter, the sampler, the reference pair, the strobe timing and VALID (rows D1 to D8 of `doc/design_review.rst`), and the third review replaced the arbiter's metastability filter by an output stage that follows the mutex, gave each reference its own sampler and changed the rules of the production sweep (rows E1 to E8).

Skew is d = t(STOP) - t(START) at the macro pins, at 50 % of VDDA. CODE[k] is 1 when START wins at arbiter k, which happens when d > t_k. Offsets are always referred to the pins. The nominal grid is t_k = -31.5 + 9k ps (k = 0 to 7). With every trim at mid code the arbiters sit about 1.2 ps below it at the typical corner, half a trim step, so that the trim reaches as far up as down from the nominal grid.

## Block diagram

```
          PD                                               SCLK (CAL)   PD
          |                                                   |          |
 START --[tree S]==spine S==+==> core (START side)       [strobe: self-timed | SCLK]--> clk, clkref (CAL)
 STOP  --[tree P]==spine P==+==> core (STOP side)                         ^
                            +--> strobe AND                               |
   +-------------------------------------------+                          |
   | gigso_core, drawn: dummy A0..A3 REF1 REF2 |--ya/yb-->[8 code samplers]--> CODE[7:0]
   | A4..A7 dummy, an inverter on every node   |--ref---->[2 ref samplers]-->[REF select]--> REF
   +-------------------------------------------+               ready x10 -->[gigso_ready]-->[VALID latch]--> VALID
```

## Blocks

| Block | Source | Contents |
|---|---|---|
| Buffer tree | spice/gigso_tree.spice | PD gate, taper, and the spine driver. START and STOP use two identical instances, each feeding its spine at the centre of the core. |
| Arbiter | spice/gigso_arbiter.spice | NAND mutex with graded input nfets, 6 um input pfets, low-Vt cross-coupled pfets, a 3-bit trim on the A-side internal node, a fixed load on the B side, and an inverter with a low-Vt pull-up and its own footer on each mutex node. |
| Arbiter core | spice/gigso_core.spice, layout/gigso_core.tcl | A0 to A3 with START on input A, A4 to A7 their mirror images with STOP on input A, the reference pair at the centre, a dummy at each end, and the START/STOP spine pair. The graded arbiters' footers take RUN (not PD), the reference pair's take CAL and not PD. This is the drawn block. |
| Reference select | spice/gigso_refmux.spice | REF is REF1's or REF2's sampler output, picked by REFSEL after the latches and forced to 0 outside CAL. It also makes the enables: CAL and not PD for the reference pair and its samplers, not PD (RUN) for the graded arbiters. |
| Sampler | spice/gigso_sampler.spice | StrongARM latch on the arbiter's output stage, NAND SR latch, output driver, ready from the split of the latch nodes, and an enable that reports ready when the sampler is not clocked. Ten instances, two of them on the reference pair. |
| Ready | spice/gigso_ready.spice | AND of the ten samplers' ready outputs, the source of VALID. |
| Strobe | spice/gigso_strobe.spice | Self-timed strobe (AND of the two spines, armed only after both pins were seen low since PD fell), SCLK in CAL, the sampler clock and the reference samplers' clock (CAL only), and a VALID latch held from the last ready to the next sampler clock. |
| Top | spice/gigso.spice | Instances and pins only. Estimated wire loads outside the drawn core live in spice/gigso_wires.spice. |

## Arbiter

After both inputs rise, each mutex node falls to the metastable level and the cross-coupled pair regenerates from there. Regeneration is fast only if both device types still conduct well at that level. Below 1.8 V and at -40 C a standard or high-Vt pfet barely conducts at mid-rail, so the first cut's hvt pfets against wide nfets put the metastable point near 0.5 V and regenerated with a time constant near 200 ps. The cross-coupled pfets are pfet_01v8_lvt at L = 0.35 um (8 um), against 5 um cross-coupled nfets and 20 um footers at L = 0.18 um. Every terminal of these pfets sits at VDDA in power-down, so they leak nothing.

Each mutex node drives an inverter, and only the inverters reach the samplers. The pull-up is a 1.5 um pfet_01v8_lvt at L = 0.35 um against a 0.42 um nfet at L = 0.5 um, which puts the inverter's trip point at 0.89, 1.04 and 1.18 V at ss_cold, tt and ff_hot, above the mutex's metastable level (0.80, 0.91 and 0.98 V). An undecided arbiter therefore shows both outputs near VDDA, where the StrongARM's input pair conducts well and its tie-break is small, and a decided one pulls its loser's output down within tens of ps. A standard-Vt pull-up could not do this: its trip point stays near the nfet threshold, 0.70 V at ss_cold, so an undecided arbiter showed both outputs low, where the sampler's bleeders decide (`doc/failures.md`). The low-Vt pull-up leaks when its output is low, which is the idle state of a graded arbiter: 3.4 nA at 1 um and 8.4 nA at 2 um at tt, so the 1.5 um drawn weighs the idle power at tt against the read at ss_cold (`doc/failures.md`). The whole macro idles at 124 nA at tt (power bench). Each pull-down has its own footer (1 um at L = 0.18 um, 3 um on the reference pair) on the arbiter's enable, so in power-down the output floats up to VDDA and the low-Vt device sees no voltage. `bench/blocks/arbiter_leak_tb.spice` prints the settled power-down current of a graded arbiter device by device at ff_hot (schematic operating point): 0.12 nA in all, 0.009 nA in each low-Vt pull-up and 0.0001 nA in each low-Vt cross-coupled pfet. Power-down leakage is a budget, not a device rule: any device may be low Vt where all its terminals sit at one rail in power-down or where a device that is off then cuts its path, and that device's own leakage is counted.

The arbiter block bench (`bench/blocks/arbiter_tb.spice`, a symmetric 3 um arbiter with the drawn cell's 6 um input pfets, schematic) and the in-place time constants of the drawn arbiters are in the README (section Arbiter and reference pair).

The grading is carried by the input nfets (A0 4.60 and 1.91 um, A1 4.06 and 2.17 um, A2 3.55 and 2.47 um, A3 3.13 and 2.82 um on inputs A and B). A4 to A7 are A3 to A0 with START and STOP exchanged, outputs included, so each arbiter keeps its wide input on side A. The grading was set on the extracted core: the drawn cells add 14 to 17 fF of wiring to each mutex node, which makes every offset about 1.5 times its schematic value, so the schematic alone grades the array too weakly. The core bench (`bench/core.spice`, the core alone driven through 150 Ohm) gives the extracted offsets and steps at each corner (README, section Results). The output stage of the third review left the grading as it was, since it moved the offsets at tt by under 1 ps. The trim is a 3-bit binary bank of switches and 0.5 um long MOS loads on the side-A node between the input and cross-coupled nfets, so it never loads a spine. A node behind a narrow input device responds less to the same load, so the trim unit grows from 1.6 um on A0 to 2.15 um on A3. A higher code lowers the offset of A0 to A3 and raises that of A4 to A7, by -2.37, -2.27, -2.34, -2.37, +2.38, +2.38, +2.37 and +2.30 ps a code on the extracted core at tt (core bench at codes 0 and 7, on the core with the output stage of the third review). Side B carries a fixed load of about 3.5 trim units, set per arbiter on the extracted core so that the untrimmed offsets sit half a step inside the grid.

The input pfets are the only pull-up of a mutex node that has just won. In calibration at 1 GHz the next race comes about 0.45 ns after the release at ss_cold, and with 2.5 um input pfets a drawn node was back only to about 1.4 V by then, so the race leaned toward the last winner by up to 17 ps (`doc/failures.md`). They are 6 um on every arbiter and 18 um on the reference pair. Their gates add about 60 fF to each spine, which costs about 0.4 uW at 1 MS/s.

## Reference pair

REF1 takes START on input A, REF2 takes STOP on input A, and both carry the mid-code load on both sides, so each is symmetric by construction. Counting against REF1 and against REF2 and averaging cancels the pair's systematic asymmetry. The random part enters as (o1 - o2) / 2. Each reference has 9 um input nfets, 18 um input pfets and 24 um cross-coupled pfets, drawn in fingers of at most 4 um. A 30-sample mismatch run of the extracted core at tt (`make ref-mismatch`, commit 7dd70f0) gives 0.58 and 0.85 ps sigma for the two references and 0.43 ps for their average, against 0.5 ps. On the filter design the same pair gave 0.51 ps, and a pair 1.5 times wider 0.39 ps, but the wider inputs loaded the spines so much that A7 no longer decided for START by the calibration read at ss_cold. The extraction passes mult = N with every merged device, since the kit scales the mismatch by the area of one finger. Both are switched off outside CAL by their footers, which are outside the edge path. In the layout REF2 is the mirror image of REF1, with identical taps on both inputs.

## Sampler, REF and VALID

Each arbiter and each reference has its own sampler on its two outputs. A decided arbiter puts one input at VDDA and the other near ground, far beyond any sampler offset. An undecided one puts both near VDDA, where the sampler's tie-break (its reset bleeder is 0.5 um against 0.42 um) is 60 to 110 mV and its random offset 81.5 mV sigma (`bench/blocks/sampler_offset_tb.spice`, 30 mismatch samples at tt). The offsets bench counts a read as undecided when the difference of a sampler's inputs at its clock is below 0.35 V, that tie-break plus three sigma, and interpolates the difference between the window's samples to find the width in d of that zone for every arbiter and reference.

No analog mux sits on a reference: an undecided node near mid-rail cannot pass an nfet and an hvt pfet whose thresholds at ss_cold add up to more than 1.62 V. REF2's sampler reads its outputs rail-swapped, so both reference samplers give "START won", and REFSEL picks one of their outputs after the latches. The reference samplers are clocked only in CAL, so in normal mode they cost nothing and hold their last bit, and REF is forced to 0 outside CAL. Their enable also makes them report ready when not clocked, so VALID does not wait for them.

A sampler reports ready from the split of its latch nodes. Both nodes fall together before one of them regenerates, and a sampler with equal inputs can hold them there for a while, so the nand that sees them has weak hvt pull-ups against a wide nfet stack and trips only once one node is far below the common level. `bench/blocks/sampler_tie_tb.spice` holds both inputs at one level, from ground to VDDA, and finds ready after the split at tt, ss_cold and ff_hot. VALID rises once all ten samplers are ready (two nand3 and a nand4 into a nor3) and is then held, through a latch in the strobe, until the next sampler clock. At M = 1 a late ready still gives a full VALID pulse, and the calibration logic takes CODE and REF on its rising edge.

## Normal operation

START and STOP rise within about 50 ps of each other and stay high for at least 2 ns. The trees deliver both edges to every arbiter. The self-timed strobe fires the samplers after the later spine edge through four slow inverters, the second of them loaded by a 2 um x 1 um gate (0.61 ns at tt, 1.05 ns at ss_cold, 0.45 ns at ff_hot, one event on the whole circuit with the extracted core), each StrongARM reads its arbiter and the SR latch holds the bit. At 0.45 ns at tt an arbiter within about 2 ps of its offset was still resolving, and a strobe 56 ps earlier moved every bisection offset by 1 to 2 ps (`make strobe-check`), so the strobe now waits until the threshold no longer depends on it. On the present design a strobe about 50 ps later or earlier still moves the bisection offsets by up to 0.56 ps at tt and 1.13 ps at ss_cold against the 0.5 ps allowed (`make strobe-check`, commit 0d5fb27). In the benches' 3 ns events the previous event's sampler clock falls inside the next race at ss_cold, and that falling edge moves with the edits too (`doc/failures.md`). The reference pair is unpowered and REF reads 0.

## Calibration

The tester drives START from oscA (T_A = 1 ns) and STOP from oscB (T_B = 996 ps), both high for about 450 ps, so d falls by T_D = 4 ps every cycle and its phase repeats after Q = T_B / T_D = 249 samples. Arbiter k switches from 1 to 0 when d falls below t_k, and the selected reference does so at t_ref. The signed count c_k = n_ref - n_k gives t_k - t_ref = c_k T_D, and the offset estimate is t_k = T_D (c_k(REF1) + c_k(REF2)) / 2. The START-to-STOP skew of the trees at the core's feed is not cancelled and shifts every calibrated offset, so the trees are identical and equally loaded.

In calibration the samplers fire on SCLK = oscA / M (M = 7 in silicon, M = 1 in the transistor benches). The tester places SCLK 360 ps after oscA at the pins and holds it high 450 ps, as the benches do, because at ss_cold a longer SCLK high time at M = 1 loses samples and fails the calibration. The read must come after the arbiters have decided and before their outputs turn with the release. At ss_cold that leaves little room: a drawn graded arbiter needs 550 to 625 ps after the later spine edge to put its outputs half the supply apart 1 ps from its offset, the read comes 450 to 510 ps after that edge, and the earlier spine falls 500 to 560 ps after it, less |d|. The output stage shows the release within tens of ps, so the sampler must have decided by then. The offsets bench measures both margins for every read: from each sampler's decision (its latch nodes split) to the first time its inputs stand less than the undecided bound apart, and from the read to the earlier spine's fall. A mutex node that has just won must be back at the rail by the next race, 0.45 ns after the release at ss_cold, which sets the 6 um input pfets.

The count offsets agree with the bisection at tt and ff_hot. At ss_cold A0 to A3 agree within about 1.5 ps, while A4 to A7, the mirrored arbiters whose START input is on their narrow side, count 4 to 5.5 ps low, so cal_error there stays open (`signoff/pending`, figures in the README). The earlier read that would widen the margin to the release leaves the graded arbiters undecided (`doc/failures.md`).

gigso_count (rtl/gigso_count.sv) holds one signed 12-bit counter, clocked by VALID. After reset, or a step to another arbiter or REFSEL, a sweep opens at the first sample in which REF and the selected arbiter both read 1 and lasts exactly Q samples. It records the 0-to-1 spacing too, and flags a sweep reversed when its spacing is larger than its count. The Python procedure (python/gigso_trim.py) averages the counts into offsets and writes the trim table, code_k = 4 + round((target_k - t_k) / step), with the target a grid of one gain and one shift fitted to the eight offsets.

The procedure does not judge the reversed flag. On the release race the reference pair reads 1 again several samples before the arbiters, so on the transistor sweeps every normal sweep at tt carries the flag, and no rule on one sweep tells a normal sweep from a swapped one. A swap shows on the whole die instead. The thresholds move the 1-to-0 events by the full offset from A0 to A7, while the release race moves the 0-to-1 events by half of that or less, and swapped oscillators exchange the two. So a die is taken as swapped when its mean spacing changes more from A0 to A7 than its mean count does.

The transistor benches use M = 1 and four windows: REF1 at start phases 0 and 2 ps, REF2 at 1 and 3 ps. Each window opens a few ps above the top arbiter, mismatch included, and ends as far below zero: +46 ps and 25 cycles at tt, +50 ps and 26 cycles at ss_cold, +46 ps and 24 cycles at ff_hot, each on d = 2 ps modulo 4 ps so that the two windows of the trim bench keep their grids of d. Every arbiter must read 1 at the start of a window and 0 at its end, or the bench fails. One race a cycle ahead of the window carries the counters' restart, which the co-simulation wrapper serves on the next VALID, and the report comes 1.9 ns after the last race, so a window takes its cycles plus 2 ns. The bench prints the samples that each run lost (`lost_samples`). At ss_cold a sampler that is still deciding when its clock falls loses the VALID of that cycle, and two or three windows lose one sample each near the reference's crossing. Eight copies of gigso_count, one per arbiter, count in one d_cosim instance. The bisection that follows starts from the same run's counts, +/-12 ps at the slow corner and +/-6 ps elsewhere, and halves down to 0.375 ps (0.75 ps after trim, where the count offsets lie on a 2 ps grid), with one normal-mode event (both pins high 2.05 ns) every 3 ns. An arbiter whose bracket never turns is searched once more, +/- the same bracket around the edge it ran into, so a count up to twice the bracket from its bisection still gives an offset. Events 2 ns apart would save 13 % of the search but move offsets by up to 0.5 ps, because the arbiters have not recovered from the last race.

The same windows give the read figures. The windows deck saves the sampler clocks, the spines, every sampler's inputs and latch nodes to a raw file, and `python/gigso_read.py` takes the difference of each sampler's inputs at each of its clock edges against d. The undecided zone is the width of d over which that difference is below 0.35 V, interpolated linearly between samples 4 ps apart. A step from one rail to the other between two samples still counts the part of those 4 ps in which the interpolated difference is below 0.35 V, about 0.8 ps at tt, which is the floor of the figure.

## Budgets

| Quantity | Typical | Slow, -40 C, 1.62 V | Fast, 85 C, 1.98 V | Limit |
|---|---|---|---|---|
| Offset step, untrimmed | 9 ps | 6.5 ps or more | 8 ps or more | 6 to 18 ps, stretch 8 ps fast |
| Regeneration time constant, drawn graded arbiters in place | 44 to 66 ps | 77 to 106 ps | 37 to 60 ps | 50 ps aimed at ss_cold |
| Undecided zone at the calibration read | | | | 2 ps |
| Trim step, range | 2.27 to 2.38 ps a code, about -7 to +9 ps from code 4 (A0 to A3 down with the code, A4 to A7 up) | | | covers 3 sigma of mismatch (1.1 to 2.0 ps sigma per arbiter, extracted) |
| Reference pair average, mismatch sigma | 0.43 ps (extracted, 30 samples, `make ref-mismatch`) | | | 0.5 ps |
| Tree skew at the core feed | under 0.01 ps systematic (offsets bench, extracted, mirrored core), 0.3 ps sigma | same | same | |
| Calibration error in the benches (four windows) | quantisation 1.5 worst case (0.5 sigma), mode difference 0.2, tree skew 0.5, pair zero 0.2, margin 0.1 | same | same | 5 ps, 2.5 ps aimed extracted |
| Calibration error of the model (256 sweeps, phase steps of T_D / 4) | quantisation 0.3, pair 0.5, tree skew 0.3, noise 0.1 ps RMS, total 0.7 ps | | | 2 ps RMS |
| STOP to CODE valid at 4 ps from an offset | | README, timing bench | | 2 ns slow |
| Power-down current, CAL low and high | | | 20 nA or less aimed, counted block by block in the README | 100 nA |
| Energy per conversion, power at 1 MS/s, START and STOP high 2.2 ns | trees 2.1, core 3.5, samplers 1.4, strobe and VALID 0.7 pJ; 7.6 uW aimed | | | 8 uW |
| Logic clock | 7 ns | 7 ns, ss_n40C_1v60 | 7 ns, ff_n40C_1v95 | no negative slack, 5 % derate |

Every bench drives START, STOP and SCLK through 1 kOhm and 20 fF with 50 ps edges and loads each output with 10 fF.

## Verification time

CI runs every transistor row on the whole macro: about 850 transistors, 336 of them in the extracted core, each a BSIM4 instance of the kit with its body resistor network. One calibration cycle at 1 GHz takes about 100 time points and a normal-mode event about 200 (3 ns slots), at about 3 Newton iterations each, and device evaluation is 70 % of the time. A trim sample needs four windows of 25 cycles and 32 events of the search, and an offsets run four windows and about 45 events. In the CI run of commit dace901 the trim bench's eight samples took about 80 CPU minutes, the offsets bench at the three corners about 35 and CI as a whole 145, or 80 to 84 reference runs against 72 aimed for (README, section Running the checks). No window, sample or corner can go without dropping a row's coverage.

| Tried to save time | Gain | Why not kept |
|---|---|---|
| Normal-mode events 2 ns apart (1.6 ns) | 13 % (21 %) of the search | offsets moved by up to 0.5 ps (0.75 ps), because the arbiters had not recovered from the last race |
| Charge tolerance 1e-13 instead of 1e-14 | half of every run | counts moved by one or two cycles |
| Charge tolerance 3e-14 | a quarter | one count moved at tt, and at ss_cold two windows missed their restart and counted on |
| Truncation tolerance 2 to 100 | none | the step is set by the charge tolerance here |
| Smooth source edges instead of linear ramps | none | the rejected steps come from inside the circuit |
| Seeded brackets of +/-6 ps (+/-12 at ss) with a second pass, halved to 0.375 ps | about 10 CPU minutes | kept |
| Windows at ss_cold from +50 ps for 26 cycles, as at the other corners, once the arbiters decide at the read | about a fifth of the windows at ss_cold | kept |
| Events 2.5 ns apart (both pins low 0.45 ns) | a sixth of the search | offsets moved by up to 2 ps at tt |
| Relative tolerance 2e-3 | 18 % of every run | five of eight offsets moved by 0.375 ps |
| Restart race one cycle ahead of the window and the report right after it, so a window is its cycles plus 2 ns instead of 5 | about a tenth of the windows | kept |
| Windows per corner just outside the outermost offsets, mismatch included (+46 to -50 ps at tt, +/-46 ps at ff_hot) | about a tenth of the windows at tt and ff_hot | kept |
| Four halvings after trim (0.75 ps) instead of five | a fifth of the trim bench's search | kept, since a two-window count offset lies on a 2 ps grid |

CI time is counted in runs of a fixed reference workload on the same machine (README, section Running the checks). The model, gigso_cal's bench and the flow are planned at about 12 CPU minutes more. The budget stays open in `signoff/pending`, and with the model's bench and its own bisection at three corners the CI is estimated at about 95 to 100 of the 110 reference runs allowed.

## Layout

The core is drawn by one Magic Tcl script from the kit's device generators (`make layout`), which takes every width and length from the schematic. The twelve cells sit in one row with REF1 and REF2 in the middle as mirror images, and dummies at both ends. START and STOP run as a shielded pair along the row, fed at the centre, where they cross over, so the right half is the mirror image of the left with START and STOP exchanged: A_(7-k) is the mirror of A_k and both spines carry identical loads. Trim devices sit inside each arbiter cell.

The simulated netlist comes from Magic with the fingers of each device merged (`make extract`, layout/gigso_extract.tcl). Magic's unmerged netlist holds four times as many transistors and simulates four times slower, with the same capacitance. Only capacitance is extracted.
