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
     - The offsets bench prints the skew at the reference taps at trim codes 0,
       4 and 7 (within 0.04 ps at every corner, schematic), and the trim bench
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
     - ``gigso_count`` is clocked by VALID, which follows SCLK through a
       sampler replica.
     - The offsets bench counts on VALID at every corner. The flow's constraint
       of CODE against VALID is not built yet.
   * - R7
     - Calibration observes the arbiters earlier than normal mode does.
     - eats the cal_error margin
     - The normal-mode strobe fires 0.47 ns after the later spine edge at tt,
       close to the calibration instant (a first cut at 0.28 ns read every
       offset 6 ps high).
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
     - The swapped-oscillator case of ``tb_gigso_count``. The rejection in the
       Python procedure is not built yet.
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
     - Not built yet (Python procedure and model).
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
     - Not built yet (Python procedure and model).
