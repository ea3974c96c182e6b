GIGSO design review
===================

The plan was reviewed before design work by reviewers who had only the
requirements and the plan, and a second time later by reading the plan and the
specification. Each finding below is a case worked through the plan. The last
column names the run or test that covers it today, or says that the part is not
built yet. Open items also stand in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - One shared counter serves one arbiter against one reference per sweep,
       so four bench windows would give the counts of a single arbiter.
     - blocks cal_error, trim_error
     - The counting path is its own module, ``gigso_count``. The benches hold
       eight copies in one ``d_cosim`` instance (``gigso_count8``).
     - The offsets bench prints the count offsets of all eight arbiters from
       one set of four windows. The stepping of ``gigso_cal`` is not built yet.
   * - R2
     - A sweep that starts between the two crossings pairs events of different
       passes (count -206 instead of +9 for every sweep at some start phases).
     - blocks model_rms
     - A sweep opens at the first sample in which REF and the arbiter both read
       1 and lasts exactly Q samples.
     - ``tests/rtl/tb_gigso_count.sv``: every 4 ps start phase and five off-grid
       ones at M = 1 and M = 7, back-to-back sweeps, resets and restarts at
       random samples.
   * - R3
     - With coherent oscillators 256 sweeps revisit one quantisation grid
       (1.39 ps RMS from quantisation alone).
     - eats the model_rms margin
     - The tester steps oscB by T_D / 4 between groups of sweeps. The benches
       use two start phases 2 ps apart.
     - The offsets bench runs both phases against both references. The model is
       not built yet.
   * - R4
     - START-to-STOP skew of the trees at the reference taps shifts every
       calibrated offset, and the reversed pair does not cancel it.
     - blocks cal_error, trim_error, model_rms
     - References tap the spines at their centre with no gate in the path and
       are switched off by a footer. Grading is antisymmetric and the trim
       loads an internal node.
     - The offsets bench prints the skew at the core's feed at trim codes 0,
       4 and 7 (within 0.04 ps at every corner in the first cut, schematic), and the trim bench
       runs eight mismatch samples (worst 4.94 ps). Still open: a 30-pair
       mismatch run of the tree alone gave 0.50 ps sigma against the 0.3 ps
       budget.
   * - R5
     - Offsets scale with corners far beyond 0.75 to 1.5, so a 10 ps step can
       exceed 18 ps at the slow corner.
     - blocks step_min, step_max
     - Typical step 9 ps. The arbiter geometry was chosen from a one-arbiter
       bisection at three corners: the A0 cell gives -31.5 ps at tt, -38.9 ps
       at ss_cold (1.23 times) and -31.7 ps at ff_hot (1.01 times). Its sizes:
       input nfets 6.8 and 1.33 um, input pull-ups 2.5 um, cross-coupled nfets
       10 um, footers 20 um, trim unit 2 um, all at L = 0.15 um.
     - The offsets bench at every corner. Crossing runs are not recorded yet.
   * - R6
     - At M = 1 the logic samples CODE while it settles at the slow corner.
     - blocks cal_error at ss_cold
     - ``gigso_count`` is clocked by VALID, which rises once all nine
       samplers have decided (D7).
     - The offsets bench counts on VALID at every corner. The flow's constraint
       of CODE against VALID is not built yet.
   * - R7
     - Calibration observes the arbiters earlier than normal mode does.
     - eats the cal_error margin
     - The normal-mode strobe fires 0.61 ns after the later spine edge at tt
       and the calibration read comes about 0.45 ns after it. Since the
       repairs of D1 to D3 both modes read decided arbiters (a first cut at
       0.28 ns read every offset 6 ps high), and the normal-mode threshold no
       longer depends on the strobe instant (D2).
     - cal_error at every corner compares the two modes.
   * - R8
     - The power-down budget used leakage figures that were too low.
     - may block powerdown
     - Devices off in power-down and outside edge paths use L = 0.18 um.
     - The powerdown bench at ff_hot (8.2 nA, schematic). The device-by-device
       table is not built yet.
   * - R9
     - Swapped oscillators cannot be seen from the 1-to-0 events.
     - breaks a required rejection
     - ``gigso_count`` records the 0-to-1 spacing and flags reversed sweeps.
     - The swapped-oscillator case of ``tb_gigso_count``, and the rejection of
       swapped oscillators in ``tests/test_trim.py`` and on the transistor
       sweeps of ``make sweeps`` (``tests/test_sweeps.py``). The flag itself
       is not judged, see C5.
   * - R10
     - The CI time budget did not hold.
     - misses the 30 minute aim
     - 10 ps maximum step, bisection with 3.5 ns event slots, two windows before
       trim.
     - CI wall time recorded in the README (2739 s on 8 cores, still over the
       30 minute aim).
   * - R11
     - Releasing PD while START and STOP are high gives a false conversion.
     - minor
     - The strobe arms only once both pins were seen low (see C4).
     - The PD release event of the function bench.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A die whose untrimmed offsets are out of order (A3 5 ps high, A4 5 ps
       low) is rejected although codes 2 and 6 would mend it. About 4 % of
       typical dies are lost this way.
     - yield loss
     - The strict-rise check applies to the offsets after trim. Before trim
       only offsets that the trim range cannot correct are rejected, and every
       model instance counts in the RMS figure.
     - ``python/gigso_trim.py`` checks the order only in its ``after``
       command, and ``tests/test_trim.py`` trims a die with two crossed
       neighbours and rejects a trimmed file out of order. The model is not
       built yet.
   * - C2
     - The oscillator phase repeats after Q = T_B / T_D = 249 samples, not 250,
       so a 250-sample sweep at M = 7 drifts by 28 ps and pairs events of
       different passes. M = 9 shares a factor with 249.
     - blocks model_rms
     - Q = 249 in ``gigso_count``. M must share no factor with 249 (M = 7).
       Oscillator edges are generated from absolute times.
     - ``tb_gigso_count`` builds its oscillators from absolute edge times and
       runs many consecutive sweeps at M = 7. The model is not built yet.
   * - C3
     - With CAL low and the oscillators running, VALID clocks ``gigso_cal`` at
       1 GHz, with runt pulses.
     - corrupts a count
     - The tester holds CAL high from before the oscillators start until after
       they stop, or ``gigso_cal`` gates VALID with CAL without glitches. Both
       transitions are tested with the oscillators running.
     - Not built yet (``gigso_cal`` and its logic bench).
   * - C4
     - PD falls with START and STOP high. The gated spines stay low for one
       tree delay, an arming circuit that watches the spines arms, and a false
       conversion with a valid-looking code follows.
     - false result
     - The arm latch is set from each tree's idle output, NOR(pin, PD), ahead
       of the PD gate, and only while one spine is low. The function bench
       counts any VALID edge before the first real event as a code error.
     - The function bench at every corner, and the strobe block bench by hand
       at the three corners and the crossings.
   * - C5
     - With swapped oscillators on a slow die the release race spreads the
       1-to-0 events by about half the offsets, so no sweep is flagged and a
       wrong trim table is written.
     - breaks a required rejection
     - Flag reversal when the 0-to-1 spacing between A0 and A7 exceeds their
       1-to-0 spacing. The model takes each arbiter's release delay from
       transistor runs. Swapped oscillators are tested at every corner.
     - ``python/gigso_trim.py`` rejects a count file whose mean spacing from
       A0 to A7 exceeds their mean count, tested in ``tests/test_trim.py`` on
       generated swapped files (``tests/cases/swapped.txt``), and on the full
       transistor sweeps of ``make sweeps`` at tt and ss_cold
       (``tests/test_sweeps.py``). Those sweeps showed that the per-sweep flag
       is set on good dies too, so it is no longer a rejection. Not built yet:
       the model.

Review of the first cut
-----------------------

The first cut was reviewed by reading its netlists and benches, rerunning its
offsets bench at the three corners and one front-end run at tt. Each finding
below was repaired at its cause. The figures are from the runs named in the
last column, all of them kept in this project as make targets or benches.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The arbiter regenerated with a time constant near 200 ps: hvt
       cross-coupled pfets against wide nfets put its metastable point near
       0.5 V, so the strobe instant and the sampler bias chose the code near
       each offset.
     - blocks cal_error margin
     - Low-Vt cross-coupled pfets (8 um, L = 0.35 um), all of whose terminals
       sit at VDDA in power-down, against 5 um cross-coupled nfets and 20 um
       footers, and a metastability filter (standard-Vt pfets at L = 0.25 um)
       that reads an undecided mutex as neither side. Standard-Vt pfets were
       tried first and regenerated no faster than 225 ps at ss_cold (see
       ``doc/failures.md``).
     - ``bench/blocks/arbiter_tb.spice`` (schematic, symmetric 3 um arbiter):
       metastable level 0.91, 0.80 and 0.98 V and time constant 36, 52 and
       35 ps at tt, ss_cold and ff_hot, so the 50 ps aimed at ss_cold is
       missed by 2 ps. The one-arbiter offsets scale by 0.90 at ss_cold and
       1.05 at ff_hot, inside the bounds of R5.
   * - D2
     - Calibration read the arbiters about 70 ps before the release race, so
       undecided arbiters were tipped by the sign of d.
     - eats the cal_error margin
     - SCLK rises 360 ps after oscA, which at ss_cold reads 0.44 to 0.49 ns
       after the later spine edge, inside the spines' 0.55 ns high time.
       Input pfets of 6 um bring a node that has just won back to the rail
       before the next race, so the calibration reads the arbiters without a
       memory of the last race. A4 to A7 are mirror images of A3 to A0, so no
       arbiter carries its trim bank on its narrow input, which had kept A7
       from deciding for START by the read at ss_cold.
     - Met at tt and ff_hot, open at ss_cold. The offsets bench puts the
       count offsets within 2.4 and 0.9 ps of the bisection at tt and
       ff_hot (CI run of commit 1d5588c). At
       ss_cold every arbiter is seen in every window, but the graded
       arbiters are still settling at the read and their count offsets differ
       from the bisection by up to 10.3 ps (CI run of commit 1d5588c), so
       cal_error at ss_cold stands in ``signoff/pending`` (see
       ``doc/failures.md``). Those counts also depend on the simulator's
       time steps: moving the end of the restart pulse, which reaches only
       the counters, moved three of them by one cycle.
       ``make release-check`` (benches of commit e7becec, strobe of
       a6701b8, reference pair as drawn) fails: with the oscillators high
       350 ps at ss_cold no window counts every arbiter, because the spines
       fall before the read, while at 450 ps cal_error there is 10.4 ps.
       ``make strobe-check`` (commit 1d5588c, bisection to 0.094 ps) moves
       the normal-mode strobe by +50 and -53 ps at tt and no bisection
       offset by more than 0.28 and 0.47 ps (A4), against 0.5 ps allowed.
       With the strobe at 0.45 ns the same check had moved them by up to
       2.0 ps, which the strobe's 0.6 ns mends (``doc/failures.md``).
   * - D3
     - The samplers' 0.2 V bias toward 0 raised every normal-mode threshold
       but cancelled from the counts.
     - eats the cal_error margin
     - The samplers read the filter outputs, which sit at a rail once an
       arbiter has decided, so they carry no bias into a resolved threshold.
       Their bleeders (0.42 and 0.7 um) read a neither-side input as 0 within
       the strobe. The reference mux parks REF at 0 outside CAL.
     - The offsets bench at every corner prints count minus bisection per
       arbiter; on the schematic core at tt the mean was -0.47 ps and the
       largest 1.63 ps.
   * - D4
     - REF1 and REF2 windows at one start phase gave identical counts, so the
       bench resolved a 2 ps grid.
     - eats the cal_error margin
     - Four windows at start phases 0 and 2 ps (REF1) and 1 and 3 ps (REF2),
       each 32 cycles from d = +62 ps at ss and 26 cycles from +50 ps
       elsewhere.
     - ``bench/windows.spice``. The error of that grid still reaches 1.48 ps
       worst case (0.5 ps sigma), which the budget in
       ``doc/architecture.md`` now carries.
   * - D5
     - REF1 and REF2 are separate devices, so their random offsets enter
       every count offset as (o1 - o2) / 2.
     - blocks model_rms
     - The pair was sized from mismatch runs of the extracted core (9 um
       input nfets, 18 um input pfets, 24 um cross-coupled pfets). The
       extraction passes mult = N with every device merged from N fingers,
       because the kit scales the mismatch by the area of one finger, and
       without it the pair's 4- to 6-finger devices simulated with the
       mismatch of a single finger, so the sigma had not fallen with area.
     - ``make ref-mismatch`` (30 samples at tt, extracted core): 0.71 and
       0.78 ps sigma for REF1 and REF2 and 0.51 ps for their average,
       against 0.5 ps. Not met by 0.01 ps, within the 13 % spread of a
       sigma from 30 samples. Three wider pairs are recorded: 1.5 times
       wider gave 0.39 ps but stopped A7 from being counted at ss_cold,
       widening only its cross-coupled devices gave 0.67 ps, and 1.25 times
       wider gave 0.52 ps, missed A7 in one window at ss_cold and raised
       power at tt to 8.09 uW. The trees' random skew at the core's feed
       has no new run.
   * - D6
     - Trim from two windows at one phase put codes one off, and the code-4
       offsets sat above the grid, so the trim reached further up than down.
     - eats the trim_error margin
     - Before trim the trim bench counts two windows at phases 0 and 2 ps.
       The STOP side of each arbiter carries a fixed load that puts its code-4
       offset about half a step inside the nominal grid, and the trim unit is
       scaled per arbiter so that every step is 2.2 to 2.35 ps in size,
       lowering the offsets of A0 to A3 and raising those of their mirror
       images A4 to A7. The trim codes come from ``python/gigso_trim.py``.
     - The trim bench prints every offset before trim, its code, the counts
       and bisection after trim and their distance from the grid.
   * - D7
     - VALID followed a replica sampler whose inputs sit at the rails, the
       fastest sampler, while calibration captures CODE on VALID.
     - corrupts a count
     - VALID rises once all nine samplers have decided (``gigso_ready``, an
       AND of their ready outputs).
     - By construction. At ss_cold in CAL a sample that lands on an undecided
       reference still gives VALID 0.84 ns after the sampler clock
       (schematic, a probe deck run by hand).
   * - D8
     - The landed CI needed 345 CPU minutes.
     - CI cannot land on 2 cores
     - A 40 ps step under KLU with a truncation tolerance of 1 (checked
       against 20 and 5 ps on the core bench), 3 ns event slots, searches
       seeded from the same run's counts, two windows before and after trim,
       a merged extraction of the drawn core, and a hundredfold step in the
       power-down transient. Since commit e7becec also device bypass, search
       skews set by alter with no netlist expansion between halvings, and
       windows of 26 cycles outside ss. Since commit 1d5588c seeded brackets
       of +/-6 ps (+/-12 ps at ss) halved to 0.375 ps, with a second pass
       from the edge for an arbiter whose bracket never turns. Closer events,
       looser charge or truncation tolerances and smooth source edges were
       tried and dropped (GIGSO architecture, section Verification time).
     - Not met. The CI run of commit 1d5588c took 138 CPU minutes and 24.6
       minutes on 8 cores, against 110 aimed for and 100 allowed; the runs
       of commit ad884e2 took 136 to 216 on the same machine, whose speed
       varied by 30 to 60 %. The trim bench takes 80 of the 138. Listed in
       ``signoff/pending``. ``make step-check`` (commit 1d5588c, bisection
       to 0.094 ps) moved the bisection offsets by at most 0.19 ps and the
       power-down current by 0.18 nA, within their bounds, and one count
       offset by one cycle of one window (1 ps, A3), so it fails on that
       count.
   * - D9
     - The extracted core's offsets were 1.5 times the schematic's (A0 at
       -50 ps against -33 ps), because the drawn cells add 14 to 17 fF of
       wiring to each mutex node.
     - blocks step_max
     - The grading and the fixed loads are set on the extracted core.
     - The core bench at every corner, extracted.
   * - D10
     - The merged extraction kept one finger of each merged device at random
       and scaled its junction area, so the reference pair read a zero of
       1.8 ps.
     - eats the cal_error margin
     - Devices with a signal diffusion are drawn as islands of one or two
       identical fingers.
     - Row ``core_ref_zero`` of ``signoff/gigso_core.toml`` (within 0.5 ps at
       every corner).
   * - D11
     - Review of the repaired plan: STOP to VALID is 1.69 ns at ss_cold on the
       schematic (STOP to CODE 1.14 ns), because the ready tree rises through
       three hvt pfets in series.
     - eats a margin
     - None yet. The row measures STOP to CODE settled, which the
       specification names; VALID follows by about 0.55 ns.
     - ``bench/timing.spice`` for CODE. VALID has no bench.
   * - D12
     - Review of the repaired plan: the window between the calibration read
       and the release race is narrowest at ss, 85 C, 1.62 V (58 ps at
       d = -30 ps).
     - minor
     - Reopened as E8 of the third review: the argument does not hold for
       A0 to A3, whose offsets lie below zero.
     - See E1 and E8.

Third review: the drawn core at the corners
-------------------------------------------

The landing of the drawn core and the corners was reviewed by reading the
netlists, the benches and the open items, a full CI run on a clean clone and
a probe of one calibration window at ss_cold. Each finding was a failing case
seen in a run. D12 of the review of the first cut is reopened here as E8.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The calibration read the metastability filter's outputs, which lag the
       decided mutex nodes by 150 to 300 ps at ss_cold, so the samplers saw
       A0 undecided over 21.6 ps of d and cal_error there was 10.3 ps.
     - blocks cal_error
     - Each mutex node drives an inverter with a low-Vt pull-up whose trip
       point sits above the metastable level at every corner, so an undecided
       arbiter shows both outputs high, where the samplers are sensitive.
       Each pull-down has its own footer on the enable, which cuts the
       low-Vt leakage in power-down. REF1 and REF2 each have a sampler and
       REF is selected after the latches, with the reference samplers clocked
       only in CAL. Ready comes from the split of the latch nodes, and VALID
       is held from the last ready to the next sampler clock. SCLK stays
       360 ps after oscA; earlier reads left the graded arbiters undecided at
       ss_cold (``doc/failures.md``).
     - The offsets bench prints the undecided zone, the sampler decision
       margin and the read-to-release margin per sampler at every corner
       (row ``read_zone``), and the core bench prints the in-place time
       constants. ``bench/blocks/sampler_tie_tb.spice`` shows no ready before
       the split with equal inputs. Figures and open items in the README.
       ``make strobe-check`` at tt and ss_cold and ``make step-check``
       (commit 0d5fb27) fail, and ``make crossings`` finds four block misses
       (README, section Running the checks).
   * - E2
     - A good die failed the production sweep: at tt the reference pair reads
       1 again 12 to 24 samples before the arbiters on the release race, so
       every normal sweep was flagged reversed and the die rejected.
     - rejects good parts
     - The reversed flag is read but no longer judged. A die is rejected as
       swapped when its mean spacing changes more from A0 to A7 than its mean
       count. The sweep bench counts VALIDs against SCLK cycles and fails on
       a lost sample.
     - ``make sweeps`` at tt and ss_cold, normal and swapped, with the count
       files and sample streams in ``tests/cases/``, ``tests/test_sweeps.py``
       and the replay in ``tb_gigso_count``. Results in the README.
   * - E3
     - One trim sample ended at 6.19 ps: every count offset of sample 5 sat
       2.8 to 6.2 ps above its bisection.
     - blocks trim_error
     - The reference is no longer read through an analog mux and its sampler
       no longer reads an undecided filter output, which carried about half
       of that die's shift.
     - The trim bench at 8 samples (row ``trim_error``): 1.13 to 4.13 ps in
       the CI run of commit dace901, against 5 ps.
   * - E4
     - The reference pair's averaged zero is 0.514 ps sigma against 0.5 ps.
     - eats the model_rms margin
     - Not resized. With the output stage of E1 the same pair gives
       0.430 ps, and power at tt has no room for a wider one.
     - ``make ref-mismatch`` (30 samples at tt, commit 7dd70f0): REF1
       0.576, REF2 0.851 and their average 0.430 ps sigma.
   * - E5
     - Power stood at 7.85 of 8 uW at tt.
     - eats the power margin
     - The reference samplers are clocked only in CAL. The low-Vt output
       pull-ups are 1.5 um wide, a compromise between their idle leakage
       at tt and the speed of the read at ss_cold (``doc/failures.md``).
     - The power bench (7.89 uW at tt, sign-off run of commit 062725a,
       against 7.6 uW aimed for, open) and ``make energy``, the energy per
       block per conversion that adds up to the power bench's figure
       (README).
   * - E6
     - Two configurations in ``signoff/`` were run only by make targets.
     - misleads a reader of CI
     - ``gigso_core_mismatch.toml`` and ``gigso_sweeps.toml`` moved to
       ``mk/``.
     - By construction.
   * - E7
     - ``signoff/pending`` listed the plan's old power-down device rule.
     - minor
     - The rule is replaced by a leakage budget of 20 nA at ff_hot with CAL
       low and high, and the row is gone.
     - The power-down bench runs with CAL low and with CAL high.
   * - E8
     - D12 said an arbiter read undecided after an early release reads 0,
       the right answer below zero. For A0 to A3, whose offsets lie below
       zero, d between the offset and zero must read 1.
     - wrong argument
     - D12 is reopened under E1. The output stage no longer turns an early
       release into a 0. Whether a sampler decides before its inputs turn is
       now measured for every read.
     - The decision margin of the offsets bench at every corner.

Review of the pin conditions
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Conditions missing: VALID after 2 ns at ss_cold, power with long pin
       pulses, SCLK high time.
     - misleads integrators
     - Stated in the README and architecture.
     - No bench, documents only.
