Design review
=============

The plan of the slice was reviewed before any circuit was designed, by reading and arithmetic only. Each
finding below showed a failing case, and the plan was changed as the fix column says. No limit of the
specification was changed. The last column names the test or run that covers the finding today, or says
plainly that nothing covers it yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With every neighbour switching on the same edges and the clock coil beside four lanes, an edge lane
       of a 3 x 3 tile sees a crosstalk share of about 0.39 at 43 um, which leaves a 3% voltage window at
       best; at 59 um the share passes 0.5 and no level works.
     - blocks
     - One row of nine coils, alternate coils launched half a UI apart (two launch groups). The voltage
       budget is held lane by lane from the coil model's full matrix.
     - The link-budget table (``doc/link_budget.rst``, from ``model/link_budget.py``) and the ``lane``
       bench, which drives both neighbours of D2 from group B with the clock coil in its place.
   * - R2
     - The first lobe is bounded by f x VDD x M / Ltx, about 42 to 60 mV at 43 um on the slow corner,
       not the 129 mV of the first estimate.
     - blocks
     - Coils sized from the coil model, Vp budgeted as f x VDD x M / Ltx, hysteresis lowered to 25 mV
       with a finer trim.
     - ``tests/test_coil.py`` (closed-form inductances) and the link-budget table.
   * - R3
     - The second lobe of the comparator's own doublet can exceed the hysteresis, so a high level flips
       the output back, and a linear level ladder steps over the window.
     - blocks
     - Self-timed blanking raises the hysteresis for about 50 ps after each trip. Levels decode to a
       geometric drive word (about 1.25 times a level).
     - The comparator bench ``benches/tb_rx_cmp.sp``, run by ``benches/rx_cmp_bench.py``: six doublets
       whose second lobe (34 mV) exceeds the hysteresis, none flipped back at tt with blanking and all six
       without it. It was not run at ss and ff after the last change of the comparator. The ``model`` rows at
       15 and 28 um are not built yet.
   * - R4
     - Trimming while the clock runs nulls its crosstalk into the offset, and a calibration mode that
       switches off the hysteresis leaves an offset that shows only in mission mode.
     - blocks at 15 um
     - Trim with every transmitter idle and the hysteresis on, from the two trip codes and their midpoint.
     - ``lane/trim.py`` uses that rule for the lane's trim. The ``offset`` bench is not built yet.
   * - R5
     - A trim search that always completes never flags an offset beyond the range.
     - diagnosis
     - A trip not found within the range fails the trim step with cause and index.
     - ``lane/trim.py`` raises when no trip is found. ``tests/rtl/tb_offset_trim.sv`` (out of range, a trip at a
       rail code, stuck outputs) and the closed-loop logic bench's range case, run by hand: training fails
       with step trim, cause range and index 5 after 34 word clocks. The logic bench is not yet in CI.
   * - R6
     - Eight error-free codes (36 ps) are below the required window, and an eye near code 28 shows as two
       short runs.
     - blocks
     - Accept a level only with at least 13 error-free codes, and scan modulo 28.
     - The closed-loop logic bench places the eye at every code, by hand: 24 of 28 cases pass, including
       those across code 28; the other four end in a data-step time-out or with a polarity taken from the
       first words of a level (listed). Not yet in CI.
   * - R7
     - Interpolator steps exceed 6 ps with limited inputs.
     - blocks
     - Mix before limiting, with slow edges, and size slices for equal phase steps.
     - The code sweep of ``benches/clk_sweep.py`` at tt and ss. The ``deskew`` bench with mismatch seeds
       is not built yet.
   * - R8
     - One power register for clock and data switches the clock off during the level scan, and a dead
       clock counts no errors.
     - blocks
     - A separate clock level trained first, and a minimum word count at each code.
     - The logic has its own clock level, trained first, and a minimum word count. The closed-loop bench's
       case of a clock that never starts fails in the clock step with its own cause, by hand. Not yet in CI.
   * - R9
     - The model's tables left out the quadrature generator, buffers and the eight-lane load, about 40 to
       80 ps on the slow corner.
     - blocks
     - Characterise the whole data and clock paths with their full loads, and print the offset in codes
       between the model's centre and the transistor eye's.
     - The ``lane`` bench loads each clock buffer with every sampler of its group and prints
       ``phase_error_ps``. The real-number model takes the clock path from the typical corner's deskew
       table at every corner (listed), and the model bench that would print the offset in codes is not
       built.
   * - R10
     - The lowest passing level clears its worst pattern by only 2 to 2.5 sigma.
     - blocks
     - Pass a level only if the centre code stays error-free with every trim shifted by two steps.
     - The data step checks the centre with every data trim shifted by two steps. In the closed-loop bench,
       by hand, a lane shifted by two steps fails to hold its state at 0 V, since the hysteresis is 12.9 mV
       at tt (R16).
       The ``model`` row ``ber_43um`` is not built.
   * - R11
     - Training takes about 3,300 word clocks, not 1,900, and the clock's energy share can reach
       0.85 pJ/bit.
     - margin
     - Every step is counted (2,870 worst), and the clock lane has its own level and a 0.30 pJ/bit share.
     - The ``lane`` bench's energy figure includes one eighth of the clock path. The training rows are
       not built yet.

Second review
-------------

A second reading of the plan against the specification found four more cases. Each holds for the plan.
The first, third and fourth concern logic that is not built yet, so their rules are written into the
logic's description (``doc/logic.rst``) and each case stands in ``signoff/pending`` until its part and
its bench exist. The second was checked with the link budget.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A self-synchronising checker reads a lane stuck at 0 as error-free, and a lane stuck at 1 as the
       inverted pattern. A comparator with a +6 mV residual offset and a first lobe of 30 mV sticks low
       after its first falling edge, passes every code, and training ends done on a dead lane.
     - blocks
     - After polarity correction the checker counts an error for every bit that ends a run of 7 zeros or 8
       ones (PRBS7), or 31 zeros or 32 ones (PRBS31), so a stuck lane fails and the legal runs pass, and the
       logic bench holds a stuck-low and a stuck-high lane.
     - ``tests/rtl/tb_prbs.sv`` (stuck low and high, run limits bit by bit) and ``tests/rtl/tb_slice_logic.sv``
       (a stuck-low and a stuck-high lane fail the data step). The lane bench's bit comparison rejects stuck
       and inverted lanes (``tests/test_measure.py``).
   * - S2
     - With X taken as the worst trimmed offset plus 7 sigma (two trim steps and one of rounding,
       12.6 mV), the window at 43 um shrinks to about 40 to 41 mV, a ratio of 1.02 against a level step of
       1.25, so no level fits.
     - blocks
     - Choose the hysteresis, the coils and the level step again until the 43 um slow-corner window
       exceeds one step, and apply that offset in the model's training and error-rate runs.
     - The second table of ``doc/link_budget.rst`` shows no level fitting at 43 um on any corner with
       X = 12.6 mV. The case is still open.
   * - S3
     - A training run that times out still reports a clock count below 4,000 and a level of 1 to 15, so
       the training and level rows pass at 59 um on the slow corner where no level works.
     - blocks
     - The model bench reports level 0 and a clock count above 4,000 unless training ended done with fail
       clear and every lane's bits match at the final settings.
     - Not covered yet: the model bench is not built.
   * - S4
     - Nothing sets the bit-slip, so words arrive rotated, and differently on each lane and at each start,
       after a training that ends done.
     - blocks
     - After the centre step, a framing word on every lane sets each lane's slip and word delay, with a
       time-out, and the logic bench checks non-PRBS words from random divider states.
     - The framing step sets each lane's slip and word delay. The closed-loop bench's four cases of divider
       states deliver 64 non-PRBS words in order and aligned on all eight lanes, by hand. Not yet in CI.

Review of the first lane
------------------------

The first lane was read with its netlists, the comparator bench was rerun at tt, ss and ff, and the lane
was rerun at tt from a clean clone. Four faults of the plan showed (R12 to R15). A fresh reading of the
revised plan by arithmetic found five more (R16 to R20). The plan was revised for each, and no limit of the
specification was changed. Figures in the last column are from the schematic netlists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - The other launch group's pulses reach a comparator that holds by level alone. At 43 um they bring
       0.30 of the victim's pulse, which leaves a window ratio of 1.02 against a level step of 1.25, and at
       59 um (0.59) no window at all.
     - blocks
     - Receive window: a data comparator tracks only in its own half UI (``track`` from ``clk_window``, the
       XOR of codes c and c + 14). The clock comparator's window closes on its own edge and reopens where
       an RC ramp of that edge crosses its mean, since a window on its quadrature could not be placed at
       every corner (see the design notes).
     - ``benches/rx_cmp_bench.py``: every other-group pulse up to the search limit (630 to 687 mV at the
       pins) is rejected at tt, ss and ff. ``doc/link_budget.rst`` applies the window. The ``lane`` bench at
       ss shows the effect: 9 errors and a 48 ps eye with ``track`` tied high against a 92.6 ps eye with the
       window. Training at 59 um on the model is not built.
   * - R13
     - The budget used static trip points, but a 13 ps lobe needs far more than the hysteresis, so the slow
       corner carried no data where the budget said levels 14 and 15 fit.
     - blocks
     - The sensitivity curve at each corner enters the budget. More drive at the top of the range.
     - The comparator bench's sensitivity curve at tt, ss and ff (at ss 79, 62, 50, 33 and 26 mV at 10, 15,
       20, 30 and 40 ps). The driver gives 75.7 mV and 26.6 ps at 43 um, level 15, ss. ``prbs7`` and
       ``sampling_window`` at ss: 0 errors in 128 bits and a 108.2 ps window at level 14 in the CI run of
       commit f1f5d32.
   * - R14
     - A lane point cost 25 to 60 CPU minutes, and CI 70 to 95 minutes on 8 cores.
     - blocks landing
     - One transient a point with the phase from the clock path, off-path loads as measured capacitances,
       aggressor drivers as one scaled unit.
     - ``cpu_minutes`` printed by every lane point: 13.0 to 24.8 in the CI run of commit c68f99f, at a
       charge tolerance of 1e-13 C (17 to 33 at the defaults in the run of f1f5d32), over the 15 aimed at.
       The CI run of c68f99f took 49 minutes on 8 cores.
       The CI wall time is in the README.
   * - R15
     - With the clock off, a windowed comparator never tracks, and a trim taken with the window open misses
       the window's own offset.
     - blocks
     - The logic holds every ``track`` high during trim, and the offset bench takes the residual with the
       window clocked.
     - The ``offset`` bench trims with ``track`` held high and takes the residual with ``track`` clocked:
       4.5, 6.8 and 4.2 mV worst over 30 seeds at tt, ss and ff. The closed-loop logic bench's trim with the
       clock off trims nine comparators within one code of their midpoints, with ``track_hold`` high, by hand.
   * - R16
     - The trim-margin check needs a hysteresis above two and a half trim steps plus 7 sigma of noise, about
       18 mV, and the comparator had +-8.6 mV.
     - blocks
     - Static hysteresis of about 18 mV at every corner, trim step at most 4.2 mV.
     - The comparator bench: trim step 3.0, 3.9 and 2.7 mV at tt, ss and ff (met); hysteresis +-12.9,
       11.6 and 13.8 mV (not met after three recorded attempts; the best, 13.9 to 15.8 mV, raised the
       worst trimmed offset at ss to 11.5 mV and was not kept). The closed-loop logic bench's trim-margin
       case fails on it, by hand (see R10).
   * - R17
     - Self-timed blanking at ss reaches the next UI's lobe, and no fixed blanking serves the clock
       comparator.
     - blocks
     - Blanking cleared by the next rising edge of ``track``; the clock comparator takes its own window.
     - The comparator bench: blanking ends 46.8, 40.6 and 52.3 ps before the next rise of ``track`` at tt,
       ss and ff. The lane showed a new case: a second lobe that outlasts the UI flips the comparator once
       the next rise of ``track`` clears its blanking (see the design notes).
   * - R18
     - The window is exactly half a UI, shorter than a late decision takes at the output.
     - blocks
     - A decision that the latch has started before ``track`` falls is finished, with no hysteresis push
       against it.
     - The comparator bench's decision time at 5 mV overdrive (-1.4, -2.8 and -1.2 ps after the lobe's peak
       at tt, ss and ff, against 28 ps allowed), and ``track_margin_ps`` printed by the lane. The first
       stage alone does not hold its differential while ``track`` is low, so a decision is finished by the
       state loop: the state push, net of the blanking push, still leans slightly toward the old state
       until the state flips.
   * - R19
     - Nothing carries ``track_hold`` to the comparators, so with the clock off half of them stay deaf.
     - blocks
     - ``clk_window`` and the clock comparator's window get a ``hold`` input that forces ``track`` high.
     - ``benches/tb_clk_window.sp`` checks ``hold`` at seven corners. The lane deck holds both windows
       from power-up and releases them at 2 ns. The logic drives ``track_hold`` through the trim step, and
       the closed-loop bench checks it there, by hand.
   * - R20
     - With both interpolators on the victim's path a point still costs 17 to 20 CPU minutes, and the
       offset and deskew twins were missing from the plan's CI list.
     - landing
     - Measure one point at the slowest corner first; both interpolators stay in transistors; the twins are
       in the cost.
     - The measured ``cpu_minutes`` and the CI wall time in the README. Both twins run in CI.
