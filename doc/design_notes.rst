Design notes
============

Each entry is a design failure met while the blocks and the lane were built, with its cause and its fix.
Figures are from the schematic netlists at the typical corner unless a corner is named.

Coils
-----

Lopsided neighbour coupling
   The first coil model left each loop open at its terminal gap, and the Neumann sum gave 0.23 of the main
   coupling to the left neighbour against 0.08 to the right at 43 um, because the sum gives a true mutual
   inductance only for closed loops. Each coil is now closed by a lead segment 1.2 um below its terminals,
   and the coupling is symmetric.

Undefined filament offset
   The closing lead doubles back under the receive coil's outer turn, and the filament offset of that
   180 degree turn came out as NaN. A reversed segment now takes the plain offset.

Transmitter
-----------

Instance multiplier ignored by the devices
   A driver unit instanced with ``m=2`` drew the current of one unit, because ngspice does not pass an
   instance multiplier on an X line to the kit's OSDI devices. The unit now has a ``weight`` parameter that
   scales its fins, its series resistor and its series capacitor, and the bench checks that weight 2 gives
   twice the current of weight 1.

Clipped coil current
   An output stage made of transistors alone entered saturation at about 35 mA, and the clipped current
   rang the coil tank, so the received second lobe reached 0.55 of the first. Larger output devices behind an
   explicit series resistor, with a slow turn-on and a fast turn-off in the gate drivers, brought the
   second lobe to 0.20 of the first at drive word 63 and removed the crowbar current.

Weak first lobe at the slow corner
   The first driver unit turned on through 2 fins per weight against 25 fins of output, behind 450 ohm per
   weight, so its slow edge and iR drop ended the lobe early: 39 to 41 mV and about 12 ps at 43 um on ss.
   The unit now drives its output gates straight from a NAND and a NOR (80 and 64 output fins, 50 ohm and
   150 fF per weight) behind a shared four-stage buffer, and the lobe is 75.7 mV and 26.6 ps wide there.

Lobe not proportional to the drive word
   A small unit behaves as a fast RC, so its current follows the drive edge, while a large one is limited by
   the coil to VDD / L. Word 1 gives one eleventh of word 63, not one 63rd. The level decode is now chosen
   from the measured first lobe, which leaves coarse steps (1.7, 1.4 and 1.3 times) at the three lowest
   levels. Note that the second lobe of a low word is about as large as its first.

Zero crossing found ahead of the lobe
   A ``.meas when`` for the lobe's base found sub-millivolt ringing around 0 V before the edge. The driver
   bench now measures the base in Python, at 10% of the peak on either side of it.

Comparison operators in benches
   In the ngspice control language ``>`` and ``<>`` are read as file redirection, so a bench wrote a stray
   file and counted every bit as an error. Benches use ``gt``, ``ne`` and ``lt``.

Comparator
----------

Starved first stage
   The first-stage loads carried the tail current and every injected current, so the first-stage outputs sat
   at 0.27 V and the second stage had no headroom. The hysteresis and blanking currents are now pushed in
   from PMOS sources.

Hysteresis loop oscillation
   Driving the hysteresis pair from the analog third stage made the loop oscillate, because the pair never
   fully steered and the blanking pair outweighed it once the delayed copy settled. The pair is driven from
   the CMOS state again.

Compressed trim MSB
   An undersized MSB switch compressed the MSB weight. The trim switches are sized to their currents.

Output falling back after a narrow lobe
   The received first lobe at 43 um is only about 13 ps wide at its base. The first comparator closed its
   hysteresis loop through the CMOS output copy about 15 ps after the input, after the lobe had gone, so
   its output pulsed for 4 ps and fell back. A cross-coupled latch now sits on the first-stage outputs,
   whose loads were cut from 1 kohm to 600 ohm so that a 13 ps lobe can flip it. The static hysteresis is
   about +-10 mV from the latch, and the state and delayed-state pushes cancel at rest and add for about
   50 ps after each trip. Any static hysteresis above about 15 mV stopped such lobes from tripping at all.
   At drive word 50 every rising trip still bounced and one clock lobe was lost, so the lane drives level
   15 (word 63) at 43 um. At the slow corner, with lobes of 35 to 46 mV, the rising trips fall back and the
   lane fails there. That is open.

Slow bias start-up
   From a power-up with all nodes at 0, the first vcm (10 uA into about 300 fF of coil and input) took
   more than 10 ns to settle, and the beta-multiplier's start-up kick ended at nbias of about 0.3 V. vcm now
   comes from a 5 kohm and 9 kohm divider with 140 fF to vdd, and the reference runs at 40 uA with an rvt
   sense device, so both settle within 0.6 ns at every corner.

Delayed state slow to follow while track is low
   While ``track`` is low the blanking node is forced to follow ``state``, and a 2-fin gate and 2-fin
   inverter into 4 fF gave it a 30 ps time constant, so blanking could still be on at the next rise of
   ``track``. A 4-fin gate and inverter into 2 fF fixed it.

Starved input tail
   A 24-fin steering switch in series with the input pair's tail pushed the tail out of saturation, cut the
   supply current by 90 uA and raised the trim step by 14%. The switch is 48 fins with a 64-fin tail.

Trim step too large at the slow corner
   The trim current sources of nmos_lvt gave 5.45 mV a step at ss. Sources of nmos_rvt gave 1.5 to 2.75 mV
   over the corners, with a range of about +-24 to +-43 mV. The sources are nmos_lvt again now, behind the
   track switch described below, which takes about 30 mV of their headroom.

Hysteresis set by two mismatched sources
   The static hysteresis was the difference between the state push and the blanking push, each drawn from
   its own 20-fin source, so the mismatch between the two sources set much of it. Over eight seeds at tt
   the span between the trim scan's two trip codes ran from 1 to 10 codes, and the seeds with the least
   hysteresis did not hold their state with track clocked. Both pushes now draw on one source node, and the
   state push's 7-fin switches against the blanking push's 5-fin switches set the static push. The smallest
   span over the same seeds went from 1 to 5 codes, and the 15 ps sensitivity at ss stayed at 51 mV.

Trim current while the window is closed
   With track low the input pair is steered off, but the trim current still pushed the first stage, and a
   seed whose trim cancelled more than its hysteresis flipped during the hold. The trim sources now return
   to vss through a 24-fin switch on track. The first stage does not hold its own differential while track
   is low (it decays in about 40 ps), so each rise of track decides again before the trim current has
   recovered, and 2 of 30 seeds at tt and 4 at ss still fell back. A 36-fin latch keeps its own offset
   below that margin, and the offset bench then passes every seed. It costs sensitivity, since the 15 ps
   lobe that trips at ss rises from 51 to 62 mV. Tried and not kept: the trim left on while track is low
   (5 seeds fell back at tt and at ss), the trim parked on vdd while track is low, a pmos latch or a larger
   latch tail enabled while track is low, and a hold push driven from the second stage.

Hysteresis against sensitivity
   Raising the static hysteresis to 16 to 18 mV (a 32-fin latch) raised the smallest 15 ps lobe that trips
   at ss from 49 to about 110 mV, because the coil's pins undershoot by about 35% of the lobe some 8 ps
   after its peak and the first stage follows that undershoot before the latch has regenerated. The cell
   keeps about +-9 to +-10 mV. This is open.

Hysteresis carried by the push (third attempt, not kept)
   A copy of the comparator moved hold current from the latch to the pushes: the latch pair went from 36 to
   28 fins, each push source from 20 to 52 fins, and the state inverters doubled so that the pushes turn
   sooner after a trip. The static hysteresis rose from +-12.9 / 11.6 / 13.8 to +-15.0 / 13.9 / 15.8 mV
   (tt / ss / ff), with the trim step, the noise and the 15 ps lobe that trips at ss (62 mV) held. The
   smaller latch raised the worst trimmed offset at ss from 6.8 to 11.5 mV (seed 16), against the
   specification's 12 mV, so the cell was not changed. Every other lever tried (a 44-fin latch tail, a
   larger static push, separate push sources, faster later stages, a degenerated input pair, smaller
   loads) cost 4 to 10 mV of that lobe per millivolt of hysteresis, because a hold present at rest must be
   undone by the lobe before the undershoot 8 ps after its peak, and the pushes turn only after the state
   flips. At a 15 ps lobe of at most 65 mV the hysteresis reaches about 14 mV at ss, and 18 mV would need a
   lobe of about 85 mV. With the ss figures, two and a half trim steps plus 7 sigma of noise already come to
   23.4 mV before any crosstalk, so the plan's 18 mV holds only at tt. The figures are from
   ``benches/rx_cmp_bench.py`` and a copy of ``benches/offset.py`` run by hand on the copy.

Receive back-end
----------------

Divider charge sharing
   The first divider fed its master latch from the slave's storage node, and charge sharing pulled that node
   to 0.42 V each time the master opened. The master now takes a driven inverter output.

Demultiplexer race
   Every ck2 edge follows a ck edge by a fixed delay, and with a fast divider the ck2 edges fell within
   about 30 ps of the even-sample transitions. A longer divider output delay centres them.

Demultiplexer bench stopped short
   At ff with the passives high, ngspice stopped the demultiplexer bench at 6.2 ns with a 2 ps maximum step
   and printed no error, and the bench judged nothing. It now runs with a 1 ps maximum step and checks its
   stop time, its bits and its timing margins.

Missing inverted clock
   Positive-edge flip-flops alone can't split a half-rate stream without an inverted ck2, so a falling-edge
   flip-flop (``rx_dff_neg``) was added.

Clock path
----------

Quadrature error after the buffers
   Square-wave drive left each polyphase output with its own harmonic content, and the nonlinear buffers
   turned that into 7 to 14 degrees of phase error. A low-pass ahead of the filter and a resistive-feedback
   first buffer stage bring it to 3.4 degrees.

Step at a quadrant boundary
   Code-dependent loading of the four phases and a common-mode component at 8 GHz gave an 11 ps step at a
   quadrant boundary and a 46% duty cycle in a single-ended mixer. A complementary mixer and a
   pseudo-differential limiter fixed both.

Interpolator slices without weight
   In the lean interpolator the first slices were bare switches to ground, so each pair's gate-source
   voltage set its tail current and the code barely moved it (a 21 ps first step and 1 ps steps after).
   A resistor in series with each slice now sets its share of the tail.

Staircase interpolation
   The input pairs switched hard on the full swing of the quadrature filter, which gave steps of up to
   19 ps. A resistive attenuator halves the swing and keeps the pairs linear.

Limiter self-bias
   Biasing the limiter through a resistor from its own output fed about 66 mV of its square wave back into
   its input, 90 degrees out of phase, and made its delay depend on the code by 16 ps. It is now biased from a
   replica inverter.

Unequal end slices
   A tail shared by few slices sits higher, so the first and last slices carried extra current and gave
   7 ps end steps against 3 ps in the middle. The slice resistors are graded, weaker at the ends.

Alternating window widths
   The first receive window took each input straight and through an inverter, so half of its edges skipped
   an inverter delay and windows alternated between 73 and 56 ps at tt. The true copy now passes a gate
   matched to the inverter, each input switches next to the output in both stacks, and every window is 61.3
   to 63.1 ps at the seven corners run.

Window cell on the raw quadrature
   The clock comparator's window was first driven from clk_quad's i and q, which swing only 0.13 V at ss,
   and the window's pass gates toggled about every 500 ps. i and q are now AC-coupled onto a replica-inverter
   bias and squared by two inverters ahead of that window.

Clock window on the quadrature
   The clock comparator's own window was the XOR of clk_quad's ``i`` and ``q``, each squared after AC
   coupling, so both edges of ``track`` passed through the quadrature generator, the squarers and the
   window cell. The squared ``i`` came 28 ps after the comparator's edge at ff and 61 ps at ss, and ``q``
   followed it by 47 ps at ff and 63 ps at ss, so no fixed delay placed the window at every corner. At ff
   the window opened about 50 ps after each lobe and closed before the next one, and once ``hold`` was
   released the divided clock stopped.

   The window now closes on the comparator's own edge and reopens where an RC ramp of that edge (9 kohm,
   10 fF) crosses its mean. A square wave's ramp crosses its mean at a fixed fraction of the half period,
   so the reopening follows the clock period and moves only from 39 ps (ff) to 48 ps (ss) after the edge.
   In a deck of the clock driver, the 43 um coil row and the clock receiver, every lobe fell inside the
   window at the three corners and the four crossed corners, opening 18 to 49 ps before the lobe's peak
   and closing 28 to 39 ps after it.

   A window timed from the comparator's own edges keeps whatever lock the comparator has when ``hold`` is
   released. A neighbour that toggles every UI against the clock can hold it half a UI off, and PRBS data
   on the neighbour brings it back within a few UIs.

Interpolator clock lost with mismatch
   At ss the limiter after the mixer saw about 75 mV peak to peak, and each 2-fin first-stage inverter
   differed from its 2-fin replica by about 18 mV (one sigma). On three of five seeds a limiter output
   started after 3 ns or stopped after a code change, and the deskew testbench found no edge. The mixer
   loads are now 4 kohm and the first stage and its replica have 32 fins, so 90 to 110 mV reaches the
   limiter against a few millivolts of offset.

Quadrature offsets reaching the mixer
   The resistive attenuator at the interpolator's inputs passed the output offsets of the quadrature
   buffers to the input pairs, which switch partly, so the span of a quadrant moved with the seed (55 to
   72 ps on one seed). The pairs now take i, q, ib and qb through 4 fF capacitors onto a bias of two thirds
   of vdd, and have 16 fins.

Unequal quadrants at the slow corner
   At ss the q pair of clk_quad crosses 57 ps after the i pair instead of 62.5 ps and is 23% larger, so
   the two kinds of quadrant were 59 and 66 ps long. The coupling networks of i and ib have a larger shunt
   capacitor and a smaller bias resistor than those of q and qb, which evens the quadrants at ss. This
   correction holds at ss only.

Slow settling after a code change
   The mixer's common-mode current changes with the code, and the step passes the limiter's coupling
   capacitor. With 20 to 40 kohm of bias and the Miller load of the larger first stage, the delay was still
   moving when the testbench read it 450 ps after a change, and the first step of each quadrant read up to
   1.4 ps away from its settled value. A 10 kohm bias settles within about 0.5 ns, and the testbench now
   agrees with a seven-period hold within 0.1 ps. The slice resistors were graded again on the new input
   network from that settled sweep.

Interpolator step at the fast crossed corners
   With nominal devices the step is 7.98 ps at ff_hot_low and 11.22 ps at ff_passives_high. The quadrature
   error of clk_quad grows as the passives fall (quadrants of 57 and 68 ps), and at high supply the pairs
   switch harder and the steps form a staircase. A quadrature filter that holds over the passives' spread
   would mend it. This is open.

False steps in the sweep
   The first clock-path sweep read edges whose mixer crossing came within 50 ps of a code change, and it
   showed 3 to 5 ps steps that were settling. Each code is now held for three periods and read 450 ps after
   the change.

Lane
----

Simulation time
   The first lane held 3,088 transistors and ran at about 180 s of CPU per simulated nanosecond, since
   ngspice spends about 11 us on each of the PDK's FinFETs at each Newton iteration. The interpolator went
   from 612 to 90 transistors, the demultiplexer from 396 to 165 with single-phase flip-flops, and the
   divider from 48 to 17. The neighbours' drivers are fed straight from bench sources at the full rate,
   their receive coils end in 200 ohm resistors, the value of their comparators' bias resistors, and group B's sampler clock pins
   are taken as their measured capacitance. The lane is about 1,500 transistors.

Operating point of the lane
   ngspice finds no operating point for the lane or for the clock path, since dividers without reset and
   the receiver's hysteresis have several stable states. The lane starts from all nodes at zero with a
   100 ps supply ramp (``uic``), as a die powers up, and measures only after it has settled.

Energy window past the end of the run
   The energy measurement asked for a window ending exactly at the transient's stop time, and ngspice's last
   time point fell a few femtoseconds short of it, so the measurement refused a complete run. The window
   now ends at the last time point, after a check that the run reached its stop time within 1 ps.

Wall-clock limit on the lane transient
   A 35-minute limit inside the lane script stopped the fast corner's transient when eight lane points shared
   the cores. The script no longer limits a simulation by time. The bench's own time-out in the sign-off
   configuration, 85 minutes, bounds a run.

Charge tolerance of the lane transient
   At ngspice's default charge tolerance (1e-14 C) the lane transient took about 24,000 time points at a
   median step of 0.8 ps, and in its first 4 ns it rejected 28% of the steps it tried. A point cost 22 to 31 CPU
   minutes. The lane deck now sets ``chgtol`` to 1e-13 C and keeps every other tolerance at its default. The
   tt point at 43 um was run with both settings (CI run of f1f5d32 against a run by hand of the same
   netlists): errors, bits, latency, eye width, aperture, window, energy, level, trim and phase code moved
   by less than 0.1%, the phase error by 0.04 ps (0.6%) and the track margin by 0.26 ps (1.3%). In the
   window lines of the log the clock window's close moved by 0.7 ps (2.0%). The point cost 14.6 CPU
   minutes against 28.0. For scale, the default tolerances with a 1.5 ps step limit moved the same figures
   by at most 0.12 ps. At ss and ff the same setting moved the phase error by 0.12 and 0.14 ps and the track
   margin by 0.21 and 0.29 ps, and cost 14.7 and 19.8 CPU minutes against 22.2 and 31.4. A charge tolerance of 1e-12 C or 3e-13 C was cheaper still (10.4 and 13.1 CPU
   minutes at tt) but moved the phase error and track margin by 2.2 to 2.8% at tt and by up to 18% at ff,
   where the track margin is only 3.3 ps, so neither is used.

One draw for every seed
   The sign-off header carries its own ``.option seed``, and ngspice keeps the first seed option it reads,
   so every mismatch seed of the offset and deskew benches first drew the same devices. Both benches now put
   their own seed ahead of the header's.

Glitch read as a trip
   The offset bench first took the first output crossing of a ramp as the trip, and a comparator output that
   pulses before it holds gave an up-trip below the down-trip. The trip is now the last crossing, extra edges
   are counted, and a seed whose output never holds fails.

Window cell loading the interpolators
   The receive window's pass-gate inputs sat on the interpolators' limiter outputs and skewed their duty
   cycle to 40% at ss. An inverter on each complement output now drives the window.

Limiter settling after power-up
   The interpolators' AC-coupled limiters settle slowly from power-up, and the sampler clock had a 39% duty
   cycle for the first 2 ns. The clock-path deck settles 2 ns before its first code, and the lane releases
   ``hold`` at 2.0 ns.

Clock comparator following its second lobe
   With the stronger driver, the second lobe at 43 um lasts about 60 ps at 0.27 (tt) and 0.36 (ff) of the
   first. The clock comparator can power up already in the state that the first clock lobe asks for, and
   then that lobe does nothing, its 16 mV second lobe trips it (hysteresis about +-9 mV), and blanking starts
   from that late trip, so it stays locked one lobe late and its own window opens late. Level 13 at tt gave
   53 errors in 128 bits this way. Each corner's level at 43 um is now the highest that recovers from both
   power-up states in a deck of the driver, the coil row and the comparator: 12 at tt, 14 at ss and 11 at
   ff.

Second lobe after the blanking
   At ss the data comparator's blanking ends at the next rise of ``track``, as planned, but the second lobe
   of a rising trip (-10 to -16 mV for about 90 ps) still lasts past it and flips the comparator, which
   gave 11 errors in 128 bits at level 15. Level 14, whose second lobe is 9.4 mV against 10.4 mV of
   hysteresis, carries the data with a 107 ps window. A hysteresis above the tail of the second lobe would
   let the top of the range serve again, and that is open.

Planted fault past the bench's time-out
   Under the trim-sign fault most seeds need their ramp windows widened, and the offset bench took about
   20 CPU minutes at tt, past its 20-minute limit in the sign-off configuration, so the fault's reruns gave
   no value at any corner and caught nothing. The bench now has 45 minutes. A seed that can't be trimmed
   or does not hold prints no residual, so the fault is caught by the seed count (27 of 30 at tt).

Offset bench stalls and its search by count
   In about a third of the trim decks at tt the time step of 8 ps grew through the slow start of an up-trip,
   the next step landed in its fast part, Newton failed with a NaN solution (reported against node
   ``nbias``, the first node of the comparator), and every shorter retry started from it until the step
   fell to 1e-23 s. An operating point, gear integration, ideal trim and track drivers and a resistive coil
   all stalled at the same instant. The bench now reads the stall time from the log and reruns the deck at
   the same step with one extra source corner 0.5 ps later, which leaves the waveform unchanged, up to
   three times before it takes a finer step. The trim scan first steps every fourth code and then single
   codes across each coarse trip. A residual window that missed its trip is moved once, by at least 15 mV,
   towards the trip, and a seed whose trip is still missing is counted as failed with its reason. Against
   the CI run of f1f5d32 the residual moved by at most 0.03 mV and every seed still counts, and the planted
   trim-sign fault now costs 9 to 11 CPU minutes a corner instead of about 22, with 0, 0 and 1 seeds held
   at tt, ss and ff.

Logic
-----

Trim direction against the comparator
   The first offset trim assumed that a higher code pushes the comparator's output high at 0 V. In the
   comparator tables a higher code raises the trip centre (-47 mV at code 0, +47 mV at code 31), so the
   output falls as the code rises, and on the real-number model the trim step failed with cause range after
   34 word clocks. ``offset_trim`` now reads each comparator through ``above = ~cmp_sync``, and the unit
   testbenches' stand-in comparators raise their threshold with the code as the cell does.

Lane resting high read as inverted
   A constant word of ones gives an all-ones syndrome in the self-synchronising checker, so a lane whose
   comparator rested high, during the clock step or at the start of a data scan, set its polarity bit, and
   the lane could end training inverted. A word that ends a run of ones longer than the pattern allows no
   longer counts toward the inverted pattern. The checker's testbench holds a stuck-high lane in both
   patterns.

Index of an aborted data scan
   When a data scan aborted, the reported index was the lowest lane whose run was not finished, which
   included healthy lanes, so a stuck lane 2 was reported as lane 0. The index is now the lowest lane that
   failed the scan, with a case in ``tests/rtl/tb_slice_logic.sv``.

Closed-loop bench
-----------------

The figures below are from the logic bench at the typical corner, every case on three seeds.

Comparators locked to their own second lobe
   At 15 um the model let about 15,000 data and 2,600 clock second lobes a run trip a comparator, so
   face-down lanes at 15 um kept their polarity bit clear, lanes locked at random to either lobe so that
   their common eye failed (no level or framing), and the clock locked one lobe late. A comparator
   already in the state that a first lobe asks for does not trip on it, and the model then tripped it on
   the second lobe, compared from rest against the sensitivity at the first lobe's width. The comparator's
   front end, whose trip amplitude times lobe width is nearly constant, still holds the first lobe when the
   second arrives, and the coil current returns to zero, so the second lobe of a short doublet can't undo
   more than the first did. The model now passes every doublet through one pole per level, fitted so that
   the table's sensitivity just reaches the static trip point, with the second lobe an exponential of the
   first lobe's area. Only the undershoot that is left is compared with the static trip points, and a data
   comparator hears it only while its own ``track`` is high. Blanking stays self-timed from the trip, and
   a data comparator whose ``track`` falls first stays deaf until ``track`` rises again. At 15 um the
   undershoot is 0.037 of the first lobe at level 3, and the 87 runs at 15 um now give at most 12 data
   and no clock second-lobe trips, where they gave 1.34 million and 227,000. The face-down case and the
   28 eye cases at 15 um pass on every seed.

Trim midpoint rounded down
   ``offset_trim`` took the midpoint of the two trip codes as ``sum[5:1]``, so every midpoint halfway
   between two codes went half a step low, and the margin check failed on the -2 shift alone (lane 0 of
   the trim-margin case at trim 11, 4.91 mV against 6.53 mV). The same -2 shift cost the clock power-up
   case and a divider case at 43 um their level. The midpoint is now rounded to the nearest code, and one
   exactly halfway between two codes goes to the even one. ``tb_offset_trim`` checks halves rounded both
   ways.

Trim midpoint moved by noise
   In the trim case with the clock off, comparator 3 at +3.0 mV (noise-free midpoint 15.005) was trimmed
   to 14 on one seed, outside the bench's one code. The comparator's noise (1.45 mV, 0.48 step) moves each
   trip code of the search by about a code, and here it moved the two by unequal amounts. The search now
   reads each trip again from its rail, one code short of the trip and then at the trip code, and takes
   the midpoint in quarter codes: a trip one code early moves that trip half a code early, and no trip at
   the trip code moves it half a code late. A Monte Carlo of the search with the model's noise puts this
   comparator outside one code in 22% of runs with the two trip codes alone and in 6% with the second
   reads. ``tb_offset_trim`` checks second reads moving the midpoint each way. The trim step takes 220
   word clocks of its 240 and the retrim step 199, and the case passes on every seed.

Trim-margin case, a listed miss
   The case stays failed on every seed. The training hold rule asks for two trim steps (6.03 mV) and
   4.5 sigma (6.53 mV) before any residual, 12.56 mV against a hysteresis of 12.85 mV, so only a trim
   within 0.29 mV (0.10 step) of its midpoint holds both shifted states, and offsets of 7, 14, 20, -16,
   1 and -1.5 mV leave 0.3 to 0.5 step by arithmetic alone. On one seed noise also leaves comparator 1
   at -9 mV 1.02 codes from its midpoint. The bench prints both causes with the failed lanes.

Polarity flipped without end
   Each lane could flip its polarity bit once a search, and a flip starts the search again, so a lane
   that read inverted again at the same level restarted the level's search until the data step timed
   out (cause time-out at 15 um, level 15, once the model was corrected). A lane now flips once a level,
   then fails its codes, and the level ends with the step's own verdict. ``tb_slice_logic`` has a lane
   that inverts its pattern every 48 word clocks, which now fails with cause no level and the lane's
   index instead of a time-out.

59 um, a listed miss
   At level 15 the first lobe is 45.7 mV against a sensitivity of 35.1 mV (1.30 times), which leaves
   4.6 mV, 3.2 sigma, with the trims moved by two steps. The eye opens, and on two seeds of three the
   margin check fails on one or two lanes, so the data step ends with cause no level. The tables can't
   meet the case, and the bench prints the lobe, the sensitivity and the margin in sigma.

Data step from level 1 at 15 um, a listed miss
   The case opens the lanes only at level 15, where the first lobe is 499 mV and its own second lobe still
   leaves 43.9 mV in the front end 87 ps after the lobe starts, past the 52.7 ps of blanking and, at codes
   that put the lobe late in its window, after the next rise of ``track``. Against 12.85 mV of hysteresis
   it flips lanes back, or onto their second lobe, and level 15 fails on every seed. The slice
   architecture (Blocks) asks that the driver's second lobe fall below its share of the hold rule by the
   next rise of ``track`` at every level, and the tables miss that at the top levels at 15 um. The case
   stays, and the bench prints the undershoot against the hysteresis and the blanking.

Clock comparator's blanking against its second lobe
   With the undershoot in the model, the clock comparator's self-timed blanking (52.7 ps) ends before its
   own second lobe's undershoot at 43 um from level 12 up (2.9 mV at 68 ps at level 12, 8.2 mV at 87 ps
   at level 15). No case fails on it at tt after the trim fix, but before that fix the clock power-up
   case saw two or three such trips in 120 word clocks, so the margin is thin. The check that counts them
   prints the undershoot and the blanking when it fails.

Trims left shifted by a failed margin check
   The registers take the trained settings on every clock that training is busy, including the clock on
   which it ends. A training that ended in a margin measurement (the data step's last level failing its
   check, or a time-out during it) therefore left every data trim shifted by two steps, all the same way.
   At ss the failed trainings read back trims 18 on every lane at 0 mV of offset, and with the model
   bench's offsets residuals of +5.8 to +9.5 mV, which looked like a trim landing 7.8 mV high. The
   trained trims leave -2.0 to +1.7 mV. ``train`` now drops the shift on every clock that can end the
   training during a margin check (a time-out, no words at all, or level 15 failing its check), so the
   registers keep the trained trims. ``tb_slice_logic`` has a link whose margin check never passes and a
   data step held in its first margin measurement, and checks every trim on its port and in its
   register. The training verdicts did not change.

Slow corner at 15, 28 and 43 um, a listed miss
   The trim lands at code 16 on every lane, the clock starts and the eye opens over codes 10 to 22 (level
   5 at 15 um, 12 at 28 um, 15 at 43 um). Every level from there to 15 then fails the margin check at +2
   steps on rest flips. With a hysteresis of 11.43 mV and the trim at code 18 (+7.81 mV), the trip-down
   point is 3.63 mV (1.92 sigma of 1.89 mV) from 0 V, so a rest state held high flips in about 2.8% of
   listening half UIs, several times in the 256 bits of each lane. The training hold rule asks for two
   steps (7.85 mV) and 4.5 sigma (8.52 mV), 16.37 mV before any residual, against 11.43 mV. The model
   takes the trip points about their own centre, and code 16's trip points as measured (+12.55 and
   -10.32 mV) would leave only 2.51 mV at the same shift, so the centring is not what fails. At 43 um the shifted trim also lets the level 15 undershoot (4.5 mV at 108 ps)
   flip lanes back. The tables can't meet the check, and training at ss stays failed at these distances
   until the comparator's hysteresis meets the rule.

Slow corner at 59 um, a listed miss
   The clock never starts (step clock, cause no clock). At level 15 the first lobe is 36.9 mV against a
   sensitivity of 38.1 mV at its 26.8 ps width (0.97 times), for the clock and the data lanes alike, so
   the top of the drive range does not reach 59 um at ss as the slice architecture (Blocks) asks.

Reset test blind to the forwarded-clock domain
   The reset test sampled every output once, four word clocks after release, with the forwarded clock
   stopped, so an output unknown during reset, later, or in the forwarded-clock domain passed it. It now
   checks every output bit on every edge of the word clock and of the 1 GHz forwarded clock, from reset
   through 64 word clocks after release, and reads every register in turn so that state of the
   forwarded-clock domain reaches ``bus_rdata``. It was run once, outside CI, on a copy whose receive
   gearbox left its byte phase (``phase_q``) out of the reset: ``unknown_outputs = 16`` of 220, with every
   bit of ``bus_rdata`` unknown from 73.31 ns on a forwarded-clock edge. The previous test gave 0 on the
   same copy, and the clean tree gives 0.

Lane on the codes of a failed training
   At ss the logic's data step runs out of levels at 15, 28 and 43 um on the margin check (see "Slow corner
   at 15, 28 and 43 um"), so no training there ends done. The lane then runs on the codes that the logic
   left in its registers when its data step ran out of levels: the retrimmed trims, the clock level, data
   level 15 and the last phase code. It prints ``training_done = 0`` with the step and cause, and any
   other ending of the training still fails the point. In a ``signoff sim`` of the ss point at 43 um
   (trim 16, level 15, clock level 15, code 16) the transistor lane made 1 error in 128 bits with a window
   of 104.0 ps, where the previous bench, on its own codes (level 14, code 19), made none. A probe of the
   same point at level 14 and code 19 with trim 16 made 0 errors with a 108.3 ps window, and with the
   model's earlier trim of 18 it made 6 errors with a 63.5 ps window.

Inverted lock at 15 um on the lowest trained level
   At tt, 15 um, the logic trains data level 3 (clock level 4, code 26) on the model, and the transistor
   lane on those codes made 63 errors in 128 bits in a ``signoff sim`` of the point. Read from the
   waveform, the victim comparator's output carries the whole PRBS7 pattern inverted and without an error
   at any sampling phase, with a runt of two extra crossings within about 14 ps at each transition. The
   comparator locked to its own second lobe, one lobe late, which the model no longer predicts since its
   front-end pole holds the first lobe when the second arrives. An earlier run of the same point on the
   logic's level 4 made no error. The model is therefore optimistic about the second lobe at the lowest
   levels at 15 um, and the lane counts the inverted bits as errors because the logic's polarity bit was
   set on the model, where no lane read inverted. Not mended yet.
