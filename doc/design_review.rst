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
       without it. It was not run at ss and ff after the last change of the comparator. The ``model`` bench
       trains at 15 and 28 um on the model, whose second lobe passes through the comparator's front-end pole.
   * - R4
     - Trimming while the clock runs nulls its crosstalk into the offset, and a calibration mode that
       switches off the hysteresis leaves an offset that shows only in mission mode.
     - blocks at 15 um
     - Trim with every transmitter idle and the hysteresis on, from the two trip codes and their midpoint.
     - ``rtl/offset_trim.sv`` uses that rule, with every transmitter idle (``tests/rtl/tb_offset_trim.sv``),
       and the ``offset`` bench takes the residual as the midpoint of the two trip points in mission mode.
   * - R5
     - A trim search that always completes never flags an offset beyond the range.
     - diagnosis
     - A trip not found within the range fails the trim step with cause and index.
     - ``tests/rtl/tb_offset_trim.sv`` (out of range, a trip at a rail code, stuck outputs) and the logic
       bench's range case in CI, which prints ``calibration_failure_flagged``. The planted fault
       ``trim_rail_done`` makes the low rail read report done, and the range case then prints 0.
   * - R6
     - Eight error-free codes (36 ps) are below the required window, and an eye near code 28 shows as two
       short runs.
     - blocks
     - Accept a level only with at least 13 error-free codes, and scan modulo 28.
     - The logic bench in CI places the eye at every one of the 28 codes, on three seeds each, including
       the eyes across code 28. The data step accepts seven consecutive even codes, the same span as 13
       codes.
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
     - The logic has its own clock level, trained first, and a minimum word count. The logic bench's case
       of a clock that never starts fails in the clock step with cause no clock, in CI.
   * - R9
     - The model's tables left out the quadrature generator, buffers and the eight-lane load, about 40 to
       80 ps on the slow corner.
     - blocks
     - Characterise the whole data and clock paths with their full loads, and print the offset in codes
       between the model's centre and the transistor eye's.
     - The characterisation measures the clock path at every code at the corner with the samplers' load,
       and the ``lane`` bench prints ``centre_offset_codes``, the model's centre against the transistor
       eye's, beside ``window_error_pct``.
   * - R10
     - The lowest passing level clears its worst pattern by only 2 to 2.5 sigma.
     - blocks
     - Pass a level only if the centre code stays error-free with every trim shifted by two steps.
     - The data step checks the centre with every data trim shifted by two steps. In the closed-loop bench,
       by hand, a lane shifted by two steps fails to hold its state at 0 V, since the hysteresis is 12.9 mV
       at tt (R16).
       The ``model`` bench prints ``ber_43um`` at the level and code that the logic trained at 43 um.
   * - R11
     - Training takes about 3,300 word clocks, not 1,900, and the clock's energy share can reach
       0.85 pJ/bit.
     - margin
     - Every step is counted (2,870 worst), and the clock lane has its own level and a 0.30 pJ/bit share.
     - The ``lane`` bench's energy figure includes one eighth of the clock path. The ``model`` bench prints
       each training's word clocks, and the logic's step limits add up to 3,460.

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
       and the logic bench (a stuck-low and a stuck-high lane fail the data step with cause stuck and their
       index). The lane bench's bit comparison rejects stuck
       and inverted lanes (``tests/test_measure.py``).
   * - S2
     - With X taken as the worst trimmed offset plus 7 sigma (two trim steps and one of rounding,
       12.6 mV), the window at 43 um shrinks to about 40 to 41 mV, a ratio of 1.02 against a level step of
       1.25, so no level fits.
     - blocks
     - Choose the hysteresis, the coils and the level step again until the 43 um slow-corner window
       exceeds one step, and apply that offset in the model's training and error-rate runs.
     - ``doc/link_budget.rst`` now judges every level against both hold rules with the offset bench's own
       residual, and no level meets the mission rule at 43 um on any corner. The case is still open.
   * - S3
     - A training run that times out still reports a clock count below 4,000 and a level of 1 to 15, so
       the training and level rows pass at 59 um on the slow corner where no level works.
     - blocks
     - The model bench reports level 0 and a clock count above 4,000 unless training ended done with fail
       clear and every lane's bits match at the final settings.
     - The ``model`` bench prints level 0 and 4,001 word clocks unless training ended done with fail clear
       and every lane's bits matched (``tests/test_model_bench.py``).
   * - S4
     - Nothing sets the bit-slip, so words arrive rotated, and differently on each lane and at each start,
       after a training that ends done.
     - blocks
     - After the centre step, a framing word on every lane sets each lane's slip and word delay, with a
       time-out, and the logic bench checks non-PRBS words from random divider states.
     - The framing step sets each lane's slip and word delay. The logic bench's four cases of divider
       states deliver 64 non-PRBS words in order and aligned on all eight lanes, in CI.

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
       4.5, 6.8 and 4.2 mV worst over 30 seeds at tt, ss and ff. The logic bench's trim with the clock off, in
       CI, trims nine comparators within one code of their midpoints with ``track_hold`` high, and the
       Retrim step trims the data comparators again with the window clocked.
   * - R16
     - The trim-margin check needs a hysteresis above two and a half trim steps plus 7 sigma of noise, about
       18 mV, and the comparator had +-8.6 mV.
     - blocks
     - Static hysteresis of about 18 mV at every corner, trim step at most 4.2 mV.
     - The comparator bench: trim step 3.0, 3.9 and 2.7 mV at tt, ss and ff (met); hysteresis +-12.9,
       11.6 and 13.8 mV (not met after three recorded attempts; the best, 13.9 to 15.8 mV, raised the
       worst trimmed offset at ss to 11.5 mV and was not kept). The logic bench's trim-margin case fails on it
       in CI, a listed miss (see R10).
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
       the logic bench checks it there through the model's hold path, in CI.
   * - R20
     - With both interpolators on the victim's path a point still costs 17 to 20 CPU minutes, and the
       offset and deskew twins were missing from the plan's CI list.
     - landing
     - Measure one point at the slowest corner first; both interpolators stay in transistors; the twins are
       in the cost.
     - The measured ``cpu_minutes`` and the CI wall time in the README. Both twins run in CI.

Third review
------------

The windowed lane, the offset and deskew benches, the logic and the real-number model were read with
their netlists, waves, tables and logs, the lane was rerun at tt, ss and ff with moved codes, and the
closed-loop bench was run whole in Icarus and in Verilator (R21 to R31, R36). A fresh reading of the
revised plan by arithmetic found four more (R32 to R35). The plan was revised for each, and no limit of
the specification was changed. This section covers the closed loop, the model and the lane's codes. The
receiver's own findings (hold margin in the circuit, bias headroom, second lobe, interpolator grading,
the lane's stimulus and the divider) are not yet answered in the circuits, and their rows say so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - The comparator can't hold its state at rest with the margin that 1e-12 and the training's trim
       check need: Vhys is 6.1 sigma at ss before any offset, and two trim steps move the worst residual
       past 0 V.
     - blocks
     - Two hold rules, a mission-mode retrim, tails out of triode, a matched front end, a finer step.
     - The logic's part is built: the Retrim step trims every data comparator again with the clock running
       and every window clocked (``tests/rtl/tb_slice_logic.sv``), and the logic bench's trim-margin case
       checks both shifted states against 4.5 sigma from the model's noise-free trip points.
       ``model/link.py`` counts rest flips in ``ber_43um``. The circuit's part is the comparator of R39,
       and the project rows ``hold_mission`` and ``hold_check`` hold its margins on the offset bench.
   * - R22
     - Every comparator tail is in triode at ss.
     - margin
     - Every tail and bias device saturated at ss with 50 mV to spare.
     - The project row ``comparator_tails`` on the offset bench at three corners.
   * - R23
     - The driver's second lobe outlasts the window, so levels were capped by a table outside the logic.
     - blocks
     - Every level usable, the clock comparator locking to its first lobe, no level table in the lane.
     - The lane keeps no level table and runs on the levels that the logic trains on the model. The model
       counts second-lobe trips, and the logic bench's case that opens the lanes only at level 15 at 15 um
       fails on the lane's own second lobe (a listed miss). The driver is unchanged, and no deck yet runs
       every level from both power-up states.
   * - R24
     - The interpolator is graded at ss alone and steps 8.7 ps at tt.
     - margin
     - Grade the slices against tt, ss and ff together; the model's clock path at every code at the
       corner.
     - The model's part is built: the characterisation measures the clock path at every code at the corner
       with its full load. The grading is unchanged (largest step 8.66 ps at tt and 8.11 ps at ff in that
       characterisation).
   * - R25
     - The model took its parameters from committed files and a document, and the typical clock path at
       every corner.
     - blocks
     - Every table from block simulations in the same bench run at the corner.
     - ``model/characterise.py`` runs inside the ``model``, ``logic`` and ``lane`` benches at their corner,
       and ``model/sv_tables.py`` reads only that run's folder. ``tests/test_sv_tables.py`` checks that a
       missing, garbled, unstamped or wrong-corner table is refused.
   * - R26
     - The Data step could not fit its level search into its limit.
     - blocks
     - Every second code while searching, the full scan only in Centre, a stuck lane failing at once.
     - ``rtl/train.sv`` and ``tests/rtl/tb_slice_logic.sv``: a closed level costs 45 word clocks and an
       accepted one 263 to 295, and a data step from level 1 that passes only at 15 takes 906 to 1,095 of
       its 1,500. The logic bench's stuck-low and stuck-high lanes fail with cause stuck and their index.
   * - R27
     - A verdict depended on which noise values were drawn.
     - blocks
     - At least 256 bits a lane at each code, every case on three seeds.
     - The logic bench runs every case on seeds 1, 2 and 3. Each comparator and sampler of the model draws
       from its own stream, so the simulator's event order moves no draw.
   * - R28
     - The closed loop was too slow for CI in Icarus.
     - blocks
     - Verilator for every closed-loop run, the same verdict in both simulators on one seed.
     - The logic bench, and the trainings in the ``model`` and ``lane`` benches, run in Verilator and print
       their CPU time. ``tests/model/agree.py`` in ``make test`` trains once at 43 um in both simulators and
       compares the verdict and every trained code.
   * - R29
     - The lane's aggressors were timed by a fixed serialiser delay, and D4 was silent.
     - hides faults
     - Aggressors timed by their own serialiser, D4 driven, groups by position.
     - Not covered yet: the lane's stimulus is unchanged.
   * - R30
     - The reset test looked at one instant with the forwarded clock stopped.
     - misses the rule
     - Every output bit on every edge of both clocks through 64 word clocks, with the forwarded clock
       running.
     - The ``reset`` bench. A copy with the receive gearbox's byte phase left out of its reset gave
       ``unknown_outputs = 16`` of 220, where the previous test gave 0 (design notes).
   * - R31
     - CI's cost would pass its limit as the remaining rows landed.
     - blocks landing
     - About 3 CPU minutes of characterisation a corner, training in Verilator, one core a bench.
     - Every bench point prints ``cpu_minutes`` (or ``cpu_seconds``) with its parts. The logic bench and
       the deskew bench run one simulation at a time. The CI wall time is in the README.
   * - R32
     - A clock comparator whose state is forced through ``hold`` can never start the clock.
     - blocks
     - Preset the state while the clock transmitter is idle, never forced.
     - The model presets the clock comparator while its transmitter is idle, and the logic bench has a
       case for each power-up state. No transistor deck of the clock path at every level yet.
   * - R33
     - The hold rules each spent the whole margin, but the disturbances add.
     - blocks
     - One mission rule and one training rule that add the own and the other group's residues.
     - ``model/link.py`` prints the rest margin with s x Vp, r_own and r_other beside ``ber_43um``. The
       comparator is unchanged, so the rules are not met.
   * - R34
     - The window's timing budget used the old lobe and the wrong jitter.
     - blocks
     - Both edges of ``track`` keep 19.9 ps over the codes within two of the centre.
     - ``model/link.py`` counts a decision lost when ``track`` falls before it (2.83 ps rms), the model
       counts them in the closed loop, and the lane prints ``track_margin_ps``. No row holds it to 19.9 ps
       yet.
   * - R35
     - The Data step's budget did not cover its own range.
     - blocks
     - Leave a code at its first error; after a failed margin check try the check first at the next level.
     - ``tests/rtl/tb_slice_logic.sv`` checks the early exit, the margin check at the previous centre
       first, and a data step from level 1 to 15 within 1,500 word clocks.
   * - R36
     - The word-clock divider has no margin for wiring.
     - blocks twins
     - A static or upsized divider.
     - ``clk_div2`` is a static master-slave flip-flop, and a deck of the divider chain with the lane's
       loads counts every edge at tt, ss and ff with wire loads doubled (design notes, dynamic word-clock
       divider). The lane's doubled-wire twins print the word-clock edges counted.

Fourth review
-------------

The landings after the third review were read with ``make test`` from a clean clone, the ``model`` bench at
tt, ss and ff as landed and on copies with the Data step's run and starts changed, the transistor lane at tt
and ss on codes inside its window with its waves, the driver's doublets and the comparator's sensitivity
against level from a fresh characterisation, and the logic through the stock flow's synthesis (R37 to R45).
A reading of the revised plan by arithmetic found five more (R46 to R50), and a copy of the revised logic
run on the model and in its testbenches two more (R51, R52). The plan was revised for each, and no limit of
the specification was changed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R37
     - The Data step asked for 13 codes of eye, but a phase scan sees only the window-limited eye of 9 to 11
       codes at 43 um, because ``track`` moves with the code. Training ended with no level or a time-out
       everywhere.
     - blocks
     - A level passes on a run of 4 even codes.
     - ``rtl/train.sv``; the logic bench's ``four_even_codes`` case, and the ``model`` bench at tt, ss and
       ff, which prints how each training ended.
   * - R38
     - With starts at codes 0 and 8 the search missed the slow corner's eye at codes 10 to 18.
     - blocks
     - Starts at codes 0, 8, 16 and 24.
     - The logic bench's ``quarter_0`` to ``quarter_3`` cases, with the eye at each quarter of the circle.
   * - R39
     - The link can't close at 43 um on the slow corner with the second comparator: the 27 ps lobe that
       trips it is 2.7 to 3.5 times its static hysteresis, and more drive raises the residues faster than
       the lobe.
     - blocks
     - Comparator targets from the four bounds at once: step at most 3.0 mV, worst residual 4 mV, sigma_n
       1.7 mV, k at most 1.9 at 27 ps, Vhys about 26 mV, offset before trim below about 20 mV.
     - A comparator with a degenerated linear stage ahead of its latch and a resistor trim DAC (design notes,
       comparator). The offset bench prints k, sigma_n, Vhys and both hold margins at three corners, the
       project rows ``hold_mission`` and ``hold_check`` hold them, and the ``model`` bench estimates
       ``ber_43um`` at ss.
   * - R40
     - The link model added each disturbance's worst over the listening half and gave both of the lane's
       own edges the harmful sign, so the rest-flip share was near 1 where the closed loop counted none.
     - degrades
     - One instant and one possible pattern: own edges alternate, the adjacent lanes and the clock are
       enumerated, the farther lanes are convolved.
     - ``tests/test_link.py`` (alternating own edges, two aggressors of opposite sign, each with a known
       answer); ``model/link_budget.py`` takes its hold rules from the same function.
   * - R41
     - The estimate used the nominal trim table's residual (2.0 mV at ss) where the offset bench's worst
       seed left 6.67 mV.
     - lets a row pass falsely
     - The estimate takes the larger of its own residual and 4 mV, and prints both.
     - ``ber_43um`` prints the model's residual, the bound and which one it used; the project row
       ``offset_residual_target`` holds the offset bench's worst seed to 4 mV.
   * - R42
     - 19.9 ps on both edges of ``track`` can't fit in a half UI with the lobe and two steps each side.
     - blocks
     - The fall is held to 19.9 ps after the latest decision at the trained code; the rise is counted by
       the estimate.
     - The project row ``track_margin`` at tt, ss and ff; ``track_rise_margin_ps`` is printed for
       information.
   * - R43
     - The lane's fall margin timed only the decisions that happened, so a code with 29 undecided lobes
       printed 5.06 ps.
     - wrong figure
     - An own lobe with no decision inside its ``track`` counts against the margin and is printed.
     - ``tests/test_lane_track.py`` (a missing decision counted against the window); the lane prints
       ``lobes_undecided``.
   * - R44
     - The model placed the eye about four codes early against the transistors at ss.
     - degrades
     - Each model decision is timed from the characterised delay to the latch's regenerated level.
     - The project row ``centre_offset`` (within one code) at tt, ss and ff.
   * - R45
     - The logic was too large for its flow to finish in CI (28,460 cells, 4,049 flip-flops).
     - blocks
     - The shmoo read a row at a time, one word counter, one generator register, reset on control state
       only, the flow on four threads.
     - The ``flow`` bench in the configuration on four threads, with the ``floorplan_small`` fault; the
       cell and flip-flop counts are in the README.
   * - R46
     - The comparator targets left out the Data step's check at two shifted trim steps.
     - blocks
     - Targets from the mission and check bounds together (step 3.0 mV, k at most 1.9).
     - The project row ``hold_check`` (the hold margin with the trims moved by two steps) at three corners,
       and the logic bench's ``trim_margin`` case.
   * - R47
     - A 5-bit trim can't hold both trip codes and a small residual with a 4.2 mV step and 30 mV of
       hysteresis.
     - blocks
     - The trim's 15.5 steps a side cover Vhys plus the worst offset before trim, and the residual is
       carried as one step plus the DAC's nonlinearity.
     - The offset bench's offset before trim and worst residual at three corners; the project row
       ``offset_residual_target``.
   * - R48
     - The estimate's residual rule and the offset bench disagreed.
     - blocks
     - One bound, 4 mV, used by the estimate and held by the offset bench's project row.
     - As R41.
   * - R49
     - A stuck lane errs at every start code, so it was never named and the step climbed to level 15.
     - blocks
     - A lane with no transition at a start code is masked for the rest of the level and fails with cause
       stuck if the others then pass.
     - The logic bench's ``stuck_low`` and ``stuck_high`` cases on three seeds.
   * - R50
     - Centre put the code in the middle of the eye, where the fall is short.
     - degrades
     - Centre five codes above the lower end of the common run, or its middle below ten codes.
     - ``tests/rtl/tb_slice_logic.sv``, the logic bench's eye judge (every code scanned after training),
       and the lane's fall margin at three corners.
   * - R51
     - The step limits no longer matched the step costs (a closed level 69 word clocks against 60, Centre
       661 against 660).
     - blocks
     - A closed level about 70 word clocks, Centre 700, 3,500 in all.
     - ``tests/rtl/tb_slice_logic.sv`` cost checks and the logic bench's ``wide_eye`` case.
   * - R52
     - A lane that toggled but erred at a start code was named stuck at 28 um.
     - blocks
     - Stuck means no transition at a start code; a marginal lane only raises the level.
     - The logic bench's ``marginal_lane`` case.
