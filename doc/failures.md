# Design failures

Each note gives what failed, why, and what was changed.

## Arbiter offset depended on the previous decision

The first arbiter placed each input device below the cross-coupled device, so the trim loaded a node that was precharged through the cross-coupled nfet. After a side won, that node sat at ground and recharged only in subthreshold, so its level at the next race depended on the last decision and on the time since. A one-arbiter run of the same skews in two orders moved the threshold by about 2 ps at tt, and the fine step of the bisection then disagreed with its own coarse step. The input device now sits above the cross-coupled device. The node between them idles at ground through the cross-coupled device whatever the last decision was, and the trim capacitors idle there with it.

## Trim loaded one side only

With the trim on the START side alone, the mid code added about 16 ps to every offset at tt, so the antisymmetric grading no longer gave offsets symmetric about zero. The STOP-side node now carries a fixed copy of the trim at code 4, so the two sides are balanced at the mid code. In the final geometry the trim moves an offset by about -2.4 ps a code (code 0 gives +9.7 ps and code 7 gives -7.1 ps on a balanced arbiter at tt, one-arbiter bisection).

## Calibration offsets far wider than the bisection offsets

The first full-circuit calibration window at tt gave count offsets of -76 to +88 ps for arbiters that bisect to -32 to +32 ps. Two causes were found in the waveforms. The graded input pull-ups went down to 0.65 um, so a mutex node that had been pulled low was only back at about 1.0 V when the next edge came, 0.5 ns later, and the side that had just won started the next race ahead. The samplers' StrongARM inputs also sat on the mutex nodes, and at M = 1 the falling clock edge of one sample lands in the next race and kicked charge back into it. The input pull-ups are now 2.5 um on every arbiter and the grading is carried by the input nfets alone, with wider cross-coupled and footer devices (10 and 20 um) to keep the range. Each mutex node now drives a small inverter, and only the inverters reach the samplers. A one-arbiter bisection then agreed within 0.6 ps between 1 GHz events and 1.6 ns events.

## Bench: counters counted some samples twice

The analog-to-digital bridges in front of the counters pass a ramp through an unknown state, so a VALID edge arrived as 0 to x to 1 and clocked the counters twice about half the time. The bench wrapper now reads every bit as 1 only when it is a clean 1. The same window also showed that a synchronous restart needs a VALID edge, so the windows bench puts one SCLK pulse inside each restart.

## Bench: the co-simulator does not survive a reset

ngspice's `reset` between the windows and the bisection runs restarted the `d_cosim` instance with no ports, and the run failed. The windows and the offset search are now two decks, run side by side by `python/gigso_bench.py`.

## Normal mode read offsets 6 ps higher than calibration

With the samplers strobed 0.28 ns after the later spine edge, the offset search in normal mode put every threshold about 6 ps above the count offsets at tt, and cal_error reached 6.8 ps. An arbiter a few ps from its offset had not resolved by then, and the sampler, which reads 0 when its inputs are nearly equal, pulled the threshold up. In calibration the samplers fire about 0.5 ns after the later edge. Four slow inverters in the strobe's self-timed path now put the normal-mode strobe 0.47 ns after the later spine at tt, and cal_error fell to 2.7 ps at tt, 2.9 ps at ss_cold and 3.1 ps at ff_hot (schematic, `signoff sim` of the offsets bench at each corner).

## Bench: restart missed at ss_cold

The SCLK pulse that clocks the restart was placed 1.9 ns before a window, and at ss_cold its VALID came after the restart had ended, so the four windows added up. The restart then spanned 3.8 ns with its SCLK pulse 3.5 ns before the window. To save time it was later cut to 2 ns, ending 0.6 ns before the window, with the SCLK pulse 2.2 ns before it. At ss_cold that leaves the VALID of the restart's race only a few hundred ps inside the pulse, and with a looser charge tolerance (3e-14, tried for CI time) two of the four windows there missed their restart and counted on. A restart that ended 0.2 ns before the window did worse: at ss_cold the second window counted on from the first, and the first window's counts of A0 to A2 moved by one cycle, although the restart reaches only the counters and no transistor (offsets bench at ss_cold on commit 1d5588c with that change, run `build/signoff/w_off_ss`). At ss_cold the arbiters are still resolving when they are read, so a count there depends on the simulator's time steps, and an edge moved in a source that loads nothing can flip it. The restart was left as it was. This is the same cause as the open cal_error at ss_cold.

## Arbiter regenerated slowly at the slow corner

The first cut's mutex had 2 um hvt cross-coupled pfets against 10 um cross-coupled nfets and 20 um footers. Its metastable point sat near 0.5 V and it regenerated with a time constant near 200 ps, so the strobe instant and the sampler's bias chose the code near each offset. Standard-Vt cross-coupled pfets were tried first: in the arbiter block bench at ss, -40 C, 1.62 V the metastable point still sat at 0.6 V and the time constant stayed at 225 to 285 ps whatever the widths, because at that corner the nfet and pfet thresholds add up to more than the supply and a standard pfet carries 20 times less current than an nfet at mid-rail. With pfet_01v8_lvt cross-coupled devices (L = 0.35 um, 8 um) the metastable point is at 0.80 V and the time constant 52 ps at that corner, 36 ps at tt. Their terminals all sit at VDDA in power-down, so they leak nothing.

## The hvt filter delayed every decision at the slow corner

With hvt output pfets, the metastability filter needed the mutex almost fully resolved before its output rose (an hvt threshold is 1.05 V at ss, -40 C), and its output then took another 150 ps to reach 0.9 V into the sampler. Standard-Vt filter pfets at L = 0.25 um, 3 um wide, took 50 ps off the resolution time of a 1 ps imbalance at that corner and leak 2 pA per um in power-down.

## An unbiased sampler sat undecided on a neither-side input

With equal bleeders, a sampler whose arbiter was still undecided saw both inputs low and no imbalance at all, and at ss_cold in CAL it had not decided when the strobe ended: VALID came 2.1 ns after the sampler clock, one whole calibration cycle late, for a sample at d = 0 on the reference pair. A reset bleeder of 0.5 um against 0.42 um read a neither-side input as 0 within the strobe at ss_cold on the whole circuit (VALID 0.84 ns after the clock), but the sampler block bench with both inputs held low still showed q at 0.2 V when a 0.5 ns strobe ended at ss_cold, and at 0.68 V at ss, 1.62 V, 85 C. At 0.7 um q is at 0.02 V at ss_cold when the strobe ends. A decided arbiter drives one input to the rail, so this imbalance moves no resolved threshold.

## Unmerged extraction simulated four times slower

Magic's netlist of the drawn core listed every finger as its own transistor, 1202 devices for the schematic's 312, and the core bench ran four times slower on it. The extraction for simulation now merges the fingers (`ext2spice merge aggressive`), which gives 312 devices and the same capacitance.

## A longer transient step moved the offsets

Raising the largest transient step from 10 to 20 ps with the default truncation tolerance moved the core's offsets by up to 0.9 ps, because the 50 ps input ramps are smooth functions that give the simulator no breakpoints. With KLU and a truncation tolerance of 1, steps of 40 ps and 20 ps gave the core bench's offsets within 0.125 ps of each other, and within 0.25 ps of a 5 ps run, in 60 % of the time of the 10 ps default. On the whole macro the same pair of steps still moved one bisection offset by 0.75 ps (`make step-check`), so the step is not settled yet.

## Calibration at 1 GHz reads the extracted arbiters with a memory

On the extracted core the calibration windows went wrong, worst at ss_cold. In a window at ss_cold the selected reference read START as the winner down to d = -14 ps, where the same core bisected alone (core bench, one event every 2 ns) puts it at 0. At tt the references were right but A7 counted about 8 ps above its bisection. Probes of the whole circuit showed why. The 2.5 um input pfets are the only pull-up of a mutex node that has just won, and against the 60 to 70 fF of the drawn node (14 to 17 fF of it wiring) they brought it back only to about 1.4 V in the 0.45 ns between release and the next race at ss_cold. The next race then started tilted toward the last winner. A one-arbiter bench with the drawn node load (16 fF a node, A0's sizes, ss_cold, 1 GHz races with d falling 4 ps a cycle, read 0.45 ns after the later edge) put the threshold 17.5 ps below that of a single race. With 6 um input pfets on every arbiter (18 um on the reference pair) the same bench gives 0.7 ps, and the windows at ss_cold put the reference at its bisected zero.

Two other repairs were tried first and dropped. A series pfet pair that shorts the two mutex nodes while both inputs are low removed the tilt between the nodes, but the internal nodes below them still carried charge from the last race, and the arbiter decided more slowly. A tree with a symmetric falling edge (a standard-Vt gate pull-up) gave the arbiters more time to recover, but then released them before the calibration read at ss_cold.

## The calibration read and the release at ss_cold

At ss_cold the drawn arbiters need about 0.45 ns after the later spine edge to decide an input 10 ps from their offset, and the trees hold the spines high about 0.55 ns when the oscillators are high for 0.45 ns. So the read has about 0.1 ns to land in, less the skew of the earlier edge. Two trees that hold the spines high about 0.1 ns longer at ss_cold were tried. One with a weaker gate pull-up left the gate node short of the rail at the next race, and in a window the tree of the leading input ran 8 ps faster than in a single event, which compressed every count. One with a delayed copy of the pin in its gate left only 0.29 ns low, and the counts at ss_cold collapsed toward the reference again. The tree is unchanged. SCLK is placed 360 ps after oscA, and the windows open at d = +62 ps so that every arbiter reads 1 at the start at every corner. The reference mux passes went from 0.6 to 2 um, because a decided reference reached its sampler too late for the read at ss_cold. With these and the mirrored core below, every arbiter is counted at ss_cold, but the count offsets still differ from the bisection by up to 8.6 ps there (CI run of commit 1f83110), because the graded arbiters are still settling at the read. Not mended yet: the arbiters need to decide faster at ss_cold, or the read to come later without a release before it.

A filter with low-Vt pfets was tried next, on one arbiter with A0's sizes in a block bench at ss_cold (200 Ohm and 30 fF drive, read when the outputs stand 0.8 V apart). It brought the decision for an input 10 ps above the offset forward from 274 to 211 ps after the later input, because the outputs no longer wait for the losing node to stand a standard-Vt threshold above the winner. The filter pfets hold the whole supply in power-down, though, and a low-Vt pfet of 1 um at L = 0.35 um leaks 0.41 uA there at ff, 85 C and 1.98 V (against 4 pA for the standard-Vt device), so the 84 um of filter pfets in the core would draw about 34 uA against the 100 nA allowed. Dropped. At ss_cold one calibration cycle must hold a decision of about 0.45 ns after the later spine edge and a recovery of the winning node of about 0.4 ns, which together fill the 1 ns period of oscA, so cal_error there needs an arbiter that is faster at both.

## A7 decided for START too slowly

With its trim bank on the START side, A7 carried the bank (13 um of switch and load at code 4) on its narrow 1.91 um input. At ss_cold its filter output rose only to 0.29 V by the calibration read for d = 54 ps, 20 ps above its offset, and A7 never read 1 in any window, so the offsets bench failed. A4 to A7 are now A3 to A0 with START and STOP swapped, so every arbiter carries its bank on its wide input and the two halves of the core are mirror images. A higher code now raises the offset of A4 to A7, and the trim procedure takes that sign.

## Trim samples missed, and runs that do not repeat

Over three runs of the trim bench the worst of eight mismatch samples stayed above 5 ps. In the first, five samples had no figure, because their counts carried the memory of the last race and the search seeded from them missed its +/-4 ps bracket; the bracket is now +/-6 ps (+/-12 ps at ss), and an arbiter whose bracket never turns is searched again from the edge it ran into. In the second, after the input pfets and the mirror, one sample counted twice as many cycles against REF2: its samplers did not all decide on idle arbiters within the SCLK pulse of the restart, so no VALID came, the restart was missed and the window added to the last. The restart now falls on a race of both oscillators. In the third, seven samples ended within 1.4 to 4.9 ps and one (sample 5, mismatch seed 5) at 5.9 ps, its trimmed count offsets 1.9 to 5.9 ps above its bisection at every arbiter. A CI run then gave that sample 4.1 ps, with the same trim codes and bisection: the second window after trim (REF2) counted A6 and A7 one cycle apart between the two runs of the same deck, and the next CI run gave it 6.1 ps. The cause of the runs that did not repeat was the extraction, not the simulator. Two runs of one deck on one netlist give the same waveforms bit for bit, but every `make extract` in a fresh clone wrote the same 1694 coupling capacitors in another order. The matrix sums then round differently, and that is enough to flip an arbiter that a sample catches within a hair of its offset, so a count moves by one cycle. The extraction now lists its capacitors sorted by node and value (`layout/gigso_ports.py`), and two clean builds give the same file. Not mended: the shift of that die's calibration zero, about 4.7 ps in the CI run of commit ad884e2 (trim_error 6.63 ps, every count offset 2.9 to 6.6 ps above its bisection), against 0.51 ps sigma for the reference pair's average on the core alone. A probe of that die's trimmed windows (the CI deck rerun with the sign-off run's own `.spiceinit`, which repeats the CI counts exactly) against the same deck without mismatch splits it: the trees add 0.8 ps of START-to-STOP skew at the core's feed, and the reference reads 0 from about 3 ps higher d than on the nominal die. Each reference alone has about 0.7 ps sigma (core bench, 30 samples), far below 3 ps, so the REF sampler, which reads the reference while it is still resolving, is the suspect. A rerun with every width of the REF sampler four times larger, through a width parameter of the same subcircuit so that every other device keeps its draw, lowered every count of the REF1 window by 1 to 2 cycles (about 5 ps) and left the REF2 window as it was, which would take about 2.5 ps off that die's error. The REF sampler's own offset therefore carries about half of the shift. A wider REF sampler was not put into the design, because it adds clock load to a power row that stands at 7.85 of 8 uW.

## A strong sampler tie-break moved the calibration thresholds

With the reset bleeder at 0.7 um, a sampler whose arbiter had only partly decided read 0, and A7 never read 1 in a tt calibration window that started 16 ps above its offset. With 0.42 or 0.5 um the same window put A7, A6, REF and A0 where the bisection puts them. The bleeder is 0.5 um again.

## Normal-mode thresholds followed the strobe instant

With the self-timed strobe 447 ps after the later spine at tt, `make strobe-check` moved the strobe 56 ps earlier and 49 ps later on the whole circuit with the extracted core. Every bisection offset rose by 1.0 to 2.0 ps with the early strobe and fell by up to 0.75 ps with the late one, against 0.5 ps allowed. An arbiter within about 2 ps of its offset had not resolved by the strobe, and its sampler read the undecided filter as 0. The same arbiters made the bisection sensitive to the transient step (`make step-check` moved A3 and A4 by 0.75 ps at half the step). A 2 um x 1 um gate on the second delay node now puts the strobe 606 ps after the later spine at tt, 1.05 ns at ss_cold and 452 ps at ff_hot, and the same check moves no offset by more than 0.25 ps, one bisection step, either way. STOP to a settled code at ss_cold went from 1.23 to 1.55 ns (CI runs of commits 1895a2a and ad884e2), inside the 2 ns of valid_time, and power at tt from 7.81 to 7.85 uW.

## Reference pair zero above its target

The first mismatch runs of the extracted core put the random zero of the reference pair's average at 0.71 to 1.03 ps sigma, and a wider pair did not lower it. Magic merges the fingers of a device into one instance with M = N, and the kit scales each instance's random threshold by 1/sqrt(W L mult) with W the width of one finger, so every device drawn in fingers simulated with the mismatch of a single finger. With mult = N passed as well the pair's average comes to 0.51 ps against 0.5 ps (`make ref-mismatch`, 30 samples at tt). Two wider pairs were tried. With every width 1.5 times larger the average came to 0.39 ps, but the wider inputs loaded both spines, and at ss_cold A7 no longer read 1 in any calibration window, so no count offset came out there at all. With only the cross-coupled devices and footers 1.5 times wider it came to 0.67 ps, so the input devices carry most of the mismatch. A third pair had every width 1.25 times larger. It gave 0.52 ps over the same 30 seeds, no better, because the extraction's new device order makes the fixed seeds new draws and a sigma from 30 samples carries about 13 % of its own spread. It also lengthened the row by 14 um, so at ss_cold A7 was missed in the first calibration window again, and it raised power at tt from 7.85 to 8.09 uW. The pair keeps its widths until the arbiters decide faster at ss_cold.

## The metastability filter hid decided arbiters from the calibration read

At ss_cold the samplers read the filter outputs, which lagged the decided mutex nodes by 150 to 300 ps, so the count offsets landed where the filter outputs crossed 0.5 V at the read and cal_error there stood at 10.3 ps. The filter's output pfets now take their source from VDDA, which makes each output stage an inverter on its mutex node. With a standard-Vt pull-up (3 um, L = 0.25 um) the count offsets at ss_cold came within 2.4 ps of the bisection (offsets bench at ss_cold, old reference mux still in place), but the inverter's trip point sat below the mutex's metastable level at every corner (0.71 against 0.80 V at ss_cold, 0.82 against 0.91 V at tt). An undecided arbiter then showed both outputs low. There the sampler's bleeders, whose gates sit at VDDA, outweigh its input pair: with one input at 0 V the other had to rise above 1.06 V (tt) to 1.11 V (ss_cold) before the sampler read 1, so the undecided zone at the read came to 3 to 13 ps for that bound. A low-Vt pull-up (2 um, L = 0.35 um) against a 0.42 um, L = 0.5 um pull-down moves the trip point to 0.93, 1.12 and 1.29 V at ss_cold, tt and ff_hot, above the metastable level, so an undecided arbiter shows both outputs near VDDA, where the sampler's tie-break is 60 to 110 mV.

## The low-Vt output stage leaked through the trim capacitors

The first low-Vt output stage returned its pull-down through the mutex footer, which power-down turns off. The output then floated together with the footer node and the node between the input and cross-coupled nfets, and the trim switches connect that node to the gates of the 0.5 um long trim capacitors. Their gate leakage held the island about 0.6 V below VDDA, so each low-Vt pull-up kept a few mV across it, which at ff_hot is enough for 11 nA (schematic probe of A0), and the power-down current rose to 100 nA with CAL low and 150 nA with CAL high. Each pull-down now has a footer of its own (1 um, L = 0.18 um, 3 um on the reference pair) on the enable, so the output island holds only the inverter's nfet and the sampler gate and floats up to VDDA.

## Ready from the latch outputs came after the strobe at ss_cold

A ready detector built on the SR latch (done = not (setb and resetb or qlatch and qlatchb)) waits for the latch's 0.42 um hvt gates, and at ss_cold it rose 560 ps after the sampler clock, after the clock had fallen. The next try, setb xor resetb through two inverters and an and-or-invert gate, rose 250 ps after the split at ss_cold with equal inputs, because every rising edge in it goes through an hvt pull-up. The detector is now a nand of setb and resetb whose 1.26 um hvt pull-ups lose to a 2 um nfet stack until one node is far below the level where both fall together (`bench/blocks/sampler_tie_tb.spice`: no ready before the split at tt, ss_cold and ff_hot with equal inputs).

## VALID came after the next sampler clock at ss_cold

With REF selected after the latches, the reference samplers' ready went through two more nand gates on its way to VALID, and VALID rose 1.16 ns after the sampler clock at ss_cold, so at M = 1 the counters lost samples and the count offsets there ran from -54 to +56 ps. The reference samplers now take an enable and report ready when not clocked, all ten readies meet in two nand3 and a nand4, the nor3 that follows has standard-Vt pull-ups at L = 0.18 um, and VALID is held from the last ready until the next sampler clock. VALID then rose 670 to 900 ps after the sampler clock at ss_cold (probe of the REF1 window).

## The reference enable came up slowly after power-down

The first reference select drove the 300 fF of reference footer gates through 1.68 um hvt pull-ups, and with CAL high from the start calen took about 10 ns to rise. The strobe's SCLK gate was on calen too, so the first reads of the first window at ss_cold were missing. The enable drivers are now 8 um, and the strobe takes CAL from its pin as before.

## An earlier calibration read left the graded arbiters undecided at ss_cold

With the output stage following the mutex, the release race shows within tens of ps, so the read was moved earlier. With the standard-Vt output stage, SCLK 200, 260, 300 and 330 ps after oscA at ss_cold (offsets bench, windows only) left the graded arbiters undecided at the read over 5 to 20 ps of d. With the low-Vt output stage (2 um), SCLK 300 and 330 ps gave undecided zones of 1.9 to 2.3 and 1.7 to 1.8 ps and count offsets 6.8 and 5.8 ps from the bisection at worst, against 1.4 to 1.8 ps and 5.8 ps at 360 ps. A drawn graded arbiter needs 550 to 625 ps after the later spine edge to put its outputs half the supply apart 1 ps from its offset at ss_cold (core bench), while the earlier spine falls 500 to 560 ps after it, so the read has nowhere to go. SCLK stays 360 ps after oscA.

## The low-Vt output stage against power at tt

Between races a graded arbiter's outputs sit low, so its low-Vt pull-ups hold the supply across them. At 2 um and L = 0.35 um they leak 8.4 nA each at tt, and the power bench came to 8.12 uW (idle current 178 nA) against 8 uW, with cal_error at ss_cold met at 4.4 ps (sign-off run of the design with that width). At 1 um the power came to 7.81 uW, but the slower output stage put A4 to A7 at ss_cold up to 7.1 ps from their bisection. A longer pull-up (1 um at L = 0.5 um against 0.42 um at L = 1 um) leaked ten times less but held the power-down island about 80 mV below VDDA and drew 116 nA in power-down at ff_hot. Footers gated by each side's own spine, which stop the idle leakage, lengthened the cell and loaded the spines, and raised the power to 8.43 uW. The pull-ups are 1.5 um (7.89 uW at tt), and cal_error at ss_cold stays open (`signoff/pending`).

## The ready detector slowed the sampler at ss, 1.62 V, 85 C

The corner crossing run of commit 0d5fb27 (sampler block bench, schematic) found the sampler at ss, 1.62 V, 85 C reaching 90 % of q 414 ps after its clock, against the bench's 400 ps, and breaking a tie toward 1: with both inputs at half of VDDA, at 0 V and at 0.7 of VDDA, q ended the 0.5 ns strobe at 1.52 to 1.61 V. The ready detector of the third review hangs 1.26 um hvt pfets and 2 um nfets on setb and resetb. A copy of the sampler with the detector at its earlier 0.42 um sizes, in the same bench at that crossing, gave 370 ps and ties at 0.49 to 0.68 V, as the run before the detector was widened did (0.68 V at 0 V). The wide detector is what keeps ready from rising before the split, so a fix must keep that. Not mended yet.

## Bench: the previous strobe ends inside the next race at ss_cold

The offsets bench bisects in normal mode with events 3 ns apart and both pins high for 2.05 ns. The sampler clock falls about 1.1 ns after the spines at ss_cold, so on the whole circuit the previous event's clock falls 222 ps after the later spine edge of the next event, while an arbiter near its offset is still resolving (it needs 550 to 625 ps there). On that edge the samplers precharge and kick back into every arbiter's outputs. The edits of `make strobe-check` move the strobe's rising edge about 50 ps either way, but both also delay its falling edge, to 247 ps (1.8 fF load) and 273 ps (two pfets) after the next spine edge, and the bisection offsets at ss_cold moved by up to 1.13 ps (A1, later strobe) and 0.75 ps (A3, earlier strobe) against the check's 0.5 ps (commit 0d5fb27, extracted core). A probe of A1 in the same three decks, at skews from -27.3 to -25.4 ps, found its outputs 1.60 V or more apart at every strobe, so the samplers read a settled arbiter and the moves come from the race itself. A1's threshold lay between -26.0 and -25.7 ps as drawn, between -26.9 and -26.6 ps with the load and between -26.3 and -26.0 ps with the pfets, while a 0.01 fF load on the same node left it where it was. The supplies are ideal in the bench, so the falling clock is the most likely path. At tt the previous clock falls 150 to 190 ps before the next spine edge, and the later strobe, which brings it 40 ps closer, moved A7 by 0.56 ps. In the macro's own use conversions are far apart, so this is an interaction of the bench's event spacing, and the sign-off bisection at ss_cold carries it too. Not mended.

## Bench: the power-down current rings at the long step

Once nothing switches, the power-down bench lets the step grow to 100 times the bench step. At ff_hot the supply current then alternates by several uA from one time point to the next around a mean of 20 to 30 nA, and at 1 us that mean still falls by about 2 nA every 200 ns. The bench reports the average over 0.81 to 1.01 us, which therefore depends on the step: at half the bench step it read 28.04 instead of 26.70 nA with CAL high and 20.46 instead of 19.32 nA with CAL low (`make step-check` on commit 0d5fb27), against the check's 1 nA. The 100 nA row is far from either figure. Not mended, since the deck is one of the sign-off benches. The tail is slow, not a numerical artefact. Copies of the deck at ff_hot held PD high for 5 us, and the average over the last 200 ns of each microsecond fell from 26.7 to 21.3, 18.6, 16.8 and 15.3 nA with CAL high and from 19.3 to 15.5, 13.6, 12.5 and 11.6 nA with CAL low (trapezoidal rule at the bench step). The Gear rule gave the same tail within 1 nA. The bench's 1 us figure is therefore an upper bound on the settled power-down current, which lies below 15 nA with CAL high, and the step check compares two points of a transient that has not ended. The plan fixes the bench at 1 us, so the deck stays as it is.

## Shorter search events and a looser Newton tolerance moved the offsets

To bring CI time down, two cheaper ways of running the same benches were tried on the trimmed search of trim sample 1 at tt and kept out. Events 2.5 ns apart instead of 3 ns, with both pins still high 2.05 ns and so low for only 0.45 ns, moved the bisection offsets by up to 2 ps (A1 -26.45 to -24.39 ps, seven halvings each), because a mutex node that has just won is not back at the rail by the next event. A relative tolerance of 2e-3 instead of 1e-3 made the search 18 % faster and the windows 18 % faster, but moved five of the eight bisection offsets by one step of 0.375 ps, which is more than the 0.2 ps the step check allows. A Gear integrator took 58 % longer, and a node tolerance of 10 uV saved nothing.

## The trim bench's two windows count on a 2 ps grid

With two windows after trim, REF1 is counted on one grid of d (every 4 ps) and REF2 on the grid 2 ps away, so a count offset lies on a 2 ps grid and its error against the bisection can move by up to 2 ps with the grids. A trial with the windows starting 2 ps higher put REF1 on the other grid, and trim sample 3 moved from 3.94 to 5.63 ps (all eight count offsets 2 ps lower), against the 5 ps row. The windows start on d = 2 ps modulo 4 ps at every corner, as in the sign-off runs before, and the four-window offsets bench, which counts each reference on both grids, does not depend on it. The trim row's margin is therefore smaller than its figure suggests, by up to 1 ps.
