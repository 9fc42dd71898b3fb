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

Second lobe against the hold rules
   The series capacitor of 9.5 pF at word 63 against the 93 pH coil left a second lobe of 60 to 90 ps.
   ``benches/levels.py`` measures, for every level at 43 um, what that lobe leaves against the hold rules.
   The own residue is the largest excursion against the new state from the next rise of ``track`` on
   through the following half UI, and the other residue is what both other-group neighbours, switching
   together, put on the lane from the fall of its own ``track`` to the next rise. ``track`` is taken to
   fall 29 ps after the first lobe's peak (a decision within 9 ps of the peak and 19.9 ps of jitter
   margin), and both spans start two phase codes (8.9 ps) earlier, because the window moves with the
   sampling phase. With the old unit at tt the own residue was at most 0.5 mV up to level 11, then 1.0,
   3.3, 9.1 and 19.9 mV at levels 12 to 15, and the other residue 1.6 to 3.8 mV up to level 11, then 4.8,
   5.0, 6.2 and 7.4 mV. At ss the own residue at levels 12 to 15 was 2.6, 4.2, 6.9 and 12.0 mV. The
   figures are from the driver deck of the level deck (one enabled unit beside one disabled unit of the
   rest, 0.5 ps step).

Smaller series capacitor (first attempt, not kept)
   A unit with 60 fF or 40 fF per weight and the old 50 ohm per weight rang: at word 63 the second lobe
   rose from 25 to 38 and 44 mV and lasted to 177 and 222 ps after the peak, and the other residue rose to
   11.2 and 13.0 mV. With 200 ohm per weight the ringing stopped (40 fF: own 1.4 mV, other 8.6 mV at word
   63), but the resistor cut the first lobe at word 63 from 92.5 to 79.8 mV and its base width from 28.1
   to 14.1 ps. The figures are from the driver deck of ``benches/tx_drv_bench.py`` at tt, 43 um, on a
   copy of the unit's netlist.

Direct current across the series capacitor (second attempt, not kept)
   A resistor of 1 kohm / weight across the capacitor lets part of the coil current stay, so that less of
   the first lobe's area must come back in the second lobe. At word 63 the own residue only fell from 16
   to 10 mV, and the energy of word 22 went from 0.50 to 1.34 pJ/bit, because the direct current flows
   for every bit at one data level.

Speed-up capacitor across a larger resistor (third attempt, not kept)
   300 ohm / weight with 50 fF / weight across it (15 ps) keeps the edge's peak and damps what follows.
   At word 63 the first lobe kept 92.5 mV, the own residue fell from 16 to 2.5 mV and the energy stayed
   at 1.39 pJ/bit, but the lobe narrowed to 20.8 ps and the second lobe of word 22 doubled to 25 to 29 mV.
   In the level deck at tt the clock comparator then flipped from its high state at levels 12 and 14 and
   the data comparator flipped at level 12, so only level 13 held, against levels 12 and 13 with the old
   unit.

Damping resistor with a speed-up capacitor at 250 fF (fourth attempt, not kept)
   250 fF / weight behind 200 ohm / weight, with 40 fF / weight across the resistor (8 ps), kept the peak
   of the first lobe (92.6 against 92.5 mV at word 63 at tt), lowered the second lobe at word 63 from 24.7
   to 13.3 mV and held every level from 12 to 15 at tt and from 14 to 15 at ss in the level deck. Its
   first lobe at word 63 lost 13% of its area at tt (1,113 against 1,277 mV ps) and 11% at ss (831
   against 937 mV ps), because the resistor ends the lobe early, so the top level would pass less far at
   59 um. With 20 fF across the resistor the peak fell to 90.7 mV, and with none to 86.2 mV.

Larger capacitor, damping resistor and a speed-up capacitor
   The unit now has 350 fF / weight (22 pF at word 63) behind 120 ohm / weight, with 50 fF / weight
   across the resistor (6 ps). The damped current decays in one slope with no undershoot, and the
   speed-up capacitor passes the edge, so the first lobe keeps its peak and its area: at word 63 94.0 mV
   and 1,303 mV ps at tt (92.5 mV and 1,277 mV ps before) and 77.8 mV and 937 mV ps at ss (75.7 mV and
   937 mV ps). The second lobe at word 63 falls from 24.7 to 10.9 mV at tt and from 13.9 to 6.0 mV at ss.
   Because that lobe is longer and lower, the own residue at the top falls from 19.9 to 10.3 mV at tt,
   and the other residue from 7.4 to 4.2 mV. At mid levels both residues stay within about 2 mV of the
   old unit's. The energy of each word about doubles, because the larger capacitor is charged further
   each transition. The level deck's figures are in the report of the level deck below.

Residue limit of a series-capacitor driver
   The second lobe carries the same area as the first, because the coil current returns to zero. At word
   63 the first lobe holds 1,280 mV ps and ends 26 ps after its peak, about when the other group starts to
   listen. Keeping the other residue below 2 mV (6.5 mV on the lane's own coil at the 43 um share) until the
   next rise, and the own residue below 2 mV after it, would spread the remaining area over more than 400 ps,
   a decay time that asks for several times the present capacitor and its energy. The top levels therefore
   meet the residue share of the hold rules only with a larger hysteresis, and the level deck reports both
   residues at every level.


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

Figures marked quick come from the functions of ``benches/rx_cmp_bench.py`` (trip points by 0.04 mV/ps ramps
with the window open, the ``.noise`` deck, the sensitivity search in the clocked window and the decision run)
called by hand on the schematic's netlist or a variant of it, nominal devices. Figures marked op read vdssat
against Vds of every device after a power-up transient, as the offset bench's operating-point check does.
Offset figures come from ``signoff sim signoff/slice.toml offset --corner C`` on the final cell.

Tails in triode at the slow corner
   Every comparator tail was set by one reference diode of 4 fins at 40 uA (10 uA a fin), whose Vdsat is
   186 mV at ss (0.665 V, 100 C). Reading vdssat of each device against its Vds after a power-up transient
   (op, ss) gave the input tail -95 mV (its 48-fin steering switch took 64 mV more), the second-stage tail
   -57, the third -45, the converter tail -74, the latch tail -20, the push sources -138 and the bias
   mirror -10 mV. The input tail carried 0.40 mA at ss against 0.52 mA at tt, so the trim step rose from
   3.02 to 3.92 mV (quick, tt and ss).

   Scaling every tail by four at the same reference current only raised the currents (input tail 0.64 to
   0.78 mA) and pulled the first-stage outputs down, so every tail stayed in triode. The reference now
   runs at 2.5 uA a fin (16 fins, Vdsat 117 mV at ss), every mirror is sized to the tt currents that the
   cell had before, the steering switch is 144 fins (20 mV), and vcm sits at 0.77 vdd instead of 0.64.
   With 16 reference fins the beta multiplier went into weak inversion at 30 uA and its rvt start-up sense
   device could not turn the kick off (the reference ran at 108 uA), so the reference resistor is 2.0 kohm
   and the sense device a 4-fin lvt. The second stage has 48-fin pairs with 1.3 kohm loads, which lifts
   the third stage, and the latch is 48 fins on a 116-fin tail. The tail currents are now 0.53 mA (input),
   0.24, 0.25 and 0.29 mA at both tt and ss.

   Tried and not kept, each from op and quick at ss:

   - A 76-fin input pair with vcm at 0.70 vdd: the first-stage gain fell from 0.93 to 0.64 and the
     trip centre at code 16 moved to -15 mV, because the pair then sat in triode on its low side.
   - Lower loads after the second stage (1 kohm and 800 ohm) with wider converter pairs, to lift the
     converter tail: the converter's output no longer swung far enough to switch the state inverters, the
     trip centre moved by -6 to -24 mV and the hysteresis fell to 5.5 mV.
   - Push sources saturated by a 32-fin pbias diode with 14- and 10-fin push switches: every variant lost
     3 to 5 mV of hysteresis and its noise deck gain fell from 0.87 to 0.62, so sigma_n rose to 1.9 mV.

   The converter's tail is now a 600 ohm resistor, since its pair sits about 0.1 V above ground at ss and
   it only has to switch fully (static figures unchanged against the device, quick at ss).

Hold margin
   With the new bias the hysteresis is set by the latch size. Over latch pairs of 36 to 56 fins (quick,
   ss) the hysteresis went 12.2, 15.9 (44 fins), 15.95 (48 fins on a 116-fin tail), 18.1 (48 fins on
   128), 20.4 (52) and 22.7 mV (56), and the smallest 27 ps lobe that trips went 29.5, 50.1, 50.1, 56.7,
   63.9 and 72.3 mV. The first lobe at 43 um, level 15, is 75.6 mV at ss, so the 48-fin latch on a
   116-fin tail was kept: it leaves that lobe 25 mV above the trip amplitude. The 48-fin second-stage
   pairs slow the first stage and cost about a third more trip amplitude for the same hysteresis, which
   is the price of their tail's headroom (with the old second stage a 48-fin latch gave 15.6 mV for
   37.7 mV).

   The latch finally has 52-fin pairs on a 108-fin tail (0.27 mA): against 48 fins on 116 it gives the
   same hysteresis (16.1 against 16.1 mV) and trip amplitude (50.7 against 50.6 mV at 27 ps) with 64
   instead of 49 mV of headroom in its tail (quick and op, ss).

Push sources in triode
   The two pmos push sources sat 0.1 V below vdd at every corner (-138 mV of headroom at ss), because the
   first-stage outputs sit near 0.43 V. Saturating them took larger push switches, which cost hysteresis
   and noise (above). Both sources and their pbias mirror are replaced by one 640 ohm resistor from vdd to
   the shared push node, which is what the triode sources were: the hysteresis, noise and 27 ps trip
   amplitude moved by less than 0.5 mV (quick, tt and ss). The push current now follows vdd less the
   first-stage level, as it did before, and the static hysteresis stays within 15.7 to 16.1 mV over the
   corners (quick).

Trim step against its range
   With the tails saturated the input pair's current no longer follows vcm - Vgs, and the trim step
   follows temperature instead (the reference and every tail are set in weak inversion): with trim
   stacks scaled by four the step was 3.21, 2.38 and 2.15 mV at ss, tt and ff (quick), and the ff range of
   +-33 mV could not hold the offset bench's seeds (23 mV before trim at ff plus 15 mV of hysteresis).
   The stacks are now 6 over 5 fins per unit, which gives 3.88, 2.90 and 2.61 mV (quick) and +-40 mV at
   ff. Stacks of 6 over 6 gave 4.15 mV at ss, too close to the 4.2 mV limit once the offset bench's
   mission step (about 5 to 10% above the ramp step) is taken.

Offset bench: two-pass trim, noise and hold margins
   The offset bench now trims as the logic does: the trim scan with track held high (Trim step), then the
   same scan with track and the samplers clocked as in mission mode, each code held for two windows and
   read in the middle of a closed window (Retrim step). The residual, the hysteresis and the hold margins
   are taken at the second pass's code. It also reads sigma_n from the characterisation's noise deck on
   the nominal cell and prints hold_sigma and hold_check_sigma of the worst seed, and checks the
   headroom of every tail and bias device after a power-up transient with track held high and then low.
   With the old cell the second pass alone changed the worst seed at ss from seed 22 (+4.26 mV residual,
   7.63 mV hysteresis) to seed 24, whose second-pass code 20 left 1.76 mV of hysteresis with both trips
   below 0 V (-1.62/-5.14 mV): hold_sigma -0.86 and hold_check_sigma -5.38 (offset bench, ss, old cell).
   The bench takes its code as the floor of the midpoint of the two trip codes, where the logic rounds a
   half code to the even one, so about half the seeds whose trip codes add to an odd number are trimmed
   one code low here (for example seed 9 at ss: codes 11 and 20, code 15, residual -4.57 mV). The bench now rounds a
   half code to the even one, as the logic does.

Results of the single-stage cell
   Single-stage cell, nominal devices (quick) and over the offset bench's 30 seeds (offset bench, wire scale 1.0;
   the doubled-wire twin in brackets where it differs).

   ============================  ==============  ==============  ==============
   Figure                        tt              ss              ff
   ============================  ==============  ==============  ==============
   Static hysteresis (mV)        15.44           16.13           15.15
   Trim step, ramps (mV)         2.90            3.88            2.61
   Trim range (mV)               +-44.9          +-60.2          +-40.4
   sigma_n (mV)                  1.406           1.676           1.261
   27 ps trip amplitude (mV)     41.9            50.7            34.1
   Decision (ps after peak)      0.0             0.0             0.0
   hysteresis_mv, worst seed     9.11 (9.22)     11.58 (11.72)   9.14 (9.19)
   residual_mv                   6.08 (5.84)     6.67 (6.70)     7.36 (7.08)
   mission_step_mv               2.72 (2.64)     3.98 (4.11)     2.61 (2.58)
   hold_sigma                    6.48 (6.43)     6.04 (6.22)     5.85 (4.99)
   hold_check_sigma              2.61 (2.66)     1.28 (1.27)     1.72 (0.87)
   tail_headroom_mv              133.5           53.4 (53.1)     175.2
   cpu_minutes                   13.9            10.6            17.7
   ============================  ==============  ==============  ==============

   The old cell with the same offset bench at ss gave hold_sigma -0.86 (1.38), hold_check_sigma -5.38,
   hysteresis_mv 1.76, residual_mv 6.68, sigma_n 1.893 mV and tail_headroom_mv -138.4. Its quick figures
   were 12.85, 11.43 and 13.77 mV of hysteresis (tt, ss, ff), a step of 3.02 and 3.92 mV (tt, ss) and a
   27 ps trip amplitude of 38.3 mV at ss.

   The mission rule with both residues at zero asks a hold of 7.03 + s.Vp / sigma_n, about 8.4 (tt),
   8.2 (ss) and 8.6 sigma (ff), so it is not met at any corner. Over the seeds the mission-mode
   hysteresis spreads from 9 to 32 mV against 15 to 16 mV nominal, so the worst seed, not the nominal
   cell, sets the margin. At ss, level 15 and 43 um the first lobe is 75.6 mV, which leaves 25 mV over the
   27 ps trip amplitude, less the residual and 7 sigma_n (about 18 mV).

   ``benches/rx_cmp_bench.py --corner ss --quick --seeds 0 --jobs 1`` on the final cell printed a
   hysteresis of 16.26 mV, sigma_n 1.676 mV, a trip amplitude of 96.2 mV at 15 ps and 51.2 mV at 27 ps, a
   decision 2.0 ps before the 27 ps lobe's peak, a supply current of 1.54 mA and a blanking of 74 ps. Its
   fixed 15 ps, 80 mV window doublets now miss 3 of 4 slots, since 80 mV is below the 15 ps trip amplitude.

Sensitivity lost to the larger latch, seen in the closed loop
   The new comparator trips on a 27 ps lobe of 41.9, 50.7 and 34.1 mV (tt, ss, ff) against about 38 mV at ss
   before, so training climbs to higher levels, where the driver's second lobe leaves more behind. With
   the old comparator and the new driver (``signoff sim`` of the model and logic benches, schematic tables)
   training passed at tt at 15, 28 and 43 um (levels 3, 7 and 13) and the logic bench failed 25 checks, as
   before. With the new comparator the model trains at tt only at 15 um (level 6): at 28 um the data step
   times out at level 13, and at 43 um no level from 13 to 15 passes its margin check, because the model
   counts data comparator trips on the second lobe once the trims are moved by two steps (Vhys 15.44 mV
   less 5.8 mV of trim shift against an own residue of 10.3 mV at level 15). The logic bench then failed
   123 checks. At ff training passes at every distance with either comparator (levels 2, 5, 11 and 15 with
   the new one). The transistor lane on the logic's codes made no error at tt (level 15) or ff (level 11).
   The new comparator was kept because it is the one whose tails hold at ss and whose hold margin after
   the two-pass trim is positive at every corner. Its sensitivity and the driver's top-level residues
   must be won back together.

Clock comparator's own window at ss with the slower comparator
   At ss the lane's word clock stopped with nominal wires (8 edges where 16 are due), as it had before
   only with wire loads doubled. The window closes on the comparator's own edge and reopens when an RC ramp
   of that edge passes the trip point of a squarer. The squarer took the ramp through an 8 fF capacitor
   and was biased by a 40 kohm resistor from a replica of itself, so its trip point sat at the ramp's mean.
   Two faults followed from that coupling.

   The coupling had not settled when ``hold`` was released. The clock starts about 0.85 ns into the run,
   from a ramp held at the supply, and with the coupling's 405 ps time constant at ss the squarer's input
   still sat 34 mV below its trip point on average at 1.6 ns. The ramp therefore crossed 52 to 58 ps after
   a rising edge and 26 to 32 ps after a falling one, and the window reopened 106 ps after the last rising
   edge of the hold, at the next lobe's peak. The comparator missed that lobe.

   Once a lobe was missed the fault held itself. A trip point at the ramp's mean follows the clock's duty
   cycle, so after each 375 ps high phase the window reopened later after the next rising edge (127, 145,
   153, then 160 ps) and about 62 ps after each falling one. The comparator then followed two lobes in
   four for the rest of the run. With wire loads doubled it followed one lobe in three.

   The ramp now drives the squarer directly, and the squarer's trip point is set by its own fins. With a
   fixed trip point a long phase makes the next crossing later and a short one makes it earlier, so a
   missed lobe is not repeated. The ramp is 9 kohm and 3.5 fF, and the squarer has 7 fins on each side.
   The replica pair, the capacitor and the resistor are gone, so the lane deck has 2 FinFETs fewer.

   You can see the window's timing in the table below. The figures come from a deck of the clock
   comparator, its bias, ``clk_quad`` and the window, driven with the clock coil's voltages recorded in the
   lane at each corner (43 um, clock level 15 at ss and tt, 12 at ff), with ``hold`` released at 2 ns.
   Each range covers every comparator edge from 2.05 to 7 ns, and the last column is the least time from
   a reopening to the next lobe's peak after the change.

   ======  ====  ================  ================  ===============  ===============  ==========
   Corner  Wire  Before, rise      Before, fall      After, rise      After, fall      Next peak
   ======  ====  ================  ================  ===============  ===============  ==========
   ss      1     127.4 to 160.1    62.3 to 88.5      71.2 to 71.4     69.9 to 70.2     36.3
   ss      2     116.1 to 124.0    98.4 to 112.2     76.5 to 76.7     73.8 to 74.6     27.9
   tt      1     80.5 to 84.0      74.1 to 78.7      58.7 to 58.8     60.1 to 60.4     53.0
   tt      2     86.2 to 90.1      79.4 to 84.4      62.8 to 63.0     64.2 to 64.4     47.6
   ff      1     67.5 to 69.1      63.6 to 65.7      49.1 to 49.2     50.8 to 51.0     63.2
   ff      2     72.0 to 73.8      67.8 to 70.1      52.4 to 52.5     54.1 to 54.2     59.1
   ======  ====  ================  ================  ===============  ===============  ==========

   All times are in ps after the comparator's rising or falling edge. Before the change the comparator
   followed two lobes in four at ss with nominal wires and one lobe in three with wires doubled. After it,
   the comparator has an edge every 125 ps at every corner and wire load.

   ``benches/tb_clk_own_window.sp`` drives the whole clock receiver from the clock driver at drive word 63
   through the coil model's row at 43 um, and counts 16 comparator edges in the 16 UIs after ``hold`` is
   released at ss, tt and ff. ``benches/tb_clk_window.sp`` drives ``clk_tree`` from a copy of the
   comparator's output inverter. Both fail when the window reopens more than 5 ps later after one edge
   than after the other.

   ================================  ==============  ==============  ==============
   Figure                            ss              tt              ff
   ================================  ==============  ==============  ==============
   Reopening, ``tb_clk_own_window``  71.2 / 70.3 ps  58.7 / 60.3 ps  49.5 / 49.7 ps
   Reopening, ``tb_clk_window``      68.2 / 67.6 ps  56.1 / 58.0 ps  46.7 / 48.8 ps
   Reopening in the lane             71.2 / 70.0 ps  58.7 / 60.0 ps  49.1 / 50.6 ps
   Window open before a lobe peak    35.5 ps         53.3 ps         63.2 ps
   Window closed after a lobe peak   49.5 ps         34.8 ps         32.2 ps
   ================================  ==============  ==============  ==============

   Each reopening is given after a rising and after a falling edge. The lane gives the earliest reopening
   and the least time before and after a peak over 137 clock lobes at 43 um with two neighbours at 8 Gb/s
   and nominal wires, and no lobe fell outside the window. The word clock runs at every corner. With wire
   loads doubled at ss the lane had no error in 128 bits, the window reopened 76.4 and 73.8 ps after the
   edges, and it opened at least 27.2 ps before each lobe peak.

Direct ramp too slow
   The first direct ramp kept 9 kohm and 10 fF and one squarer of 4 fins a side. Its two edges matched
   within 6 ps, but the squarer switched 103 to 111 ps after the edge at ss and the window reopened 138 to
   144 ps after it, so the comparator followed one lobe in three. Three stages (2, 2 and 4 fins) behind a
   6 kohm ramp reopened 102 to 122 ps after the edge and locked the same way.

Squarer's trip point
   With the ramp coupled directly, the squarer's fin ratio decides which edge reopens the window first. At
   ss behind 3.5 kohm and 10 fF, 4 p-fins to 5 n-fins reopened 78.7 and 79.0 ps after the rising and the
   falling edge, 3 to 5 fins 75.3 and 86.0 ps, and 3 to 6 fins 71.6 and 88.5 ps. The window cell adds
   about 4 ps of its own, because a rising ``b`` reaches the XOR through the pass gate and a falling ``b``
   through the input inverter.

Ramp loading the comparator's output
   A ramp of 3 kohm and 10 fF with a squarer of 5 and 6 fins reopened the window within 3 ps after either
   edge, but its current slowed the comparator's own output edge by 2 to 3 ps. The clock path after
   ``clock`` moved with it, and the characterisation's delay to the group A sampler clocks grew by 5 ps at
   tt and by 10 ps at ss with wire loads doubled. At ss with nominal wires one sampler clock edge of code 1
   fell 2 ps before the start of the period in which the characterisation counts edges, and it stopped.
   A 9 kohm ramp into 3.5 fF draws a third of that current, moves the sampler clocks by less than 1 ps
   against the original window, and keeps the same time constant.

Training at tt moved by the clock path
   With the direct ramp the characterised clock path is 0.2 to 0.4 ps later at tt than with the coupled
   squarer, and nothing else in the corner's tables changed. The logic on the model then ran out of
   levels in its data step (phase code 14 after 1,570 word clocks), where it had finished at code 24, and
   in the lane the victim's comparator decided only twice after 2.5 ns. At ss the training ran out of
   levels at phase code 6 both before and after the change, and the lane at ss had 49 errors in 128 bits
   with no data lobe inside the data window. Since the model holds first lobes against ``track`` (see the
   first lobe heard while its track is low), training ends without a level at every corner, so this
   sensitivity no longer decides the lane's codes.

Linear stage ahead of the latch
   With the latch on the input pair's outputs the 27 ps lobe that trips stayed at about three times the
   static hysteresis at every latch size: 41.9, 50.7 and 34.1 mV against 15.4, 16.1 and 15.2 mV (tt, ss,
   ff), so k was 2.7 at tt and 3.1 to 3.5 at ss. A one-pole fit to the sensitivity curve gave 25 ps at tt
   and 33 ps at ss. More drive does not help, because word 63 already drives the first lobe to 1.06 times
   the coil's ceiling at ss, and words 94 and 126 raised the residue share from 0.16 to 0.23 and 0.28 while
   closure at 43 um got worse (83.9 and 86.0 against 79.2 mV). The comparator therefore has to trip on a
   smaller lobe for the same hysteresis and noise.

   The cell now has a linear stage ahead of the first stage. Its pair of 192 fins has one 800-fin tail a
   side, and the two sources are joined by 700 ohm in parallel with 70 fF, so the stage peaks towards the
   lobe's frequencies and the latch's own offset is divided by its gain. The trim is a DAC of five binary
   resistors from vdd (91 kohm for the unit), each steered into one degeneration node or the other, so the
   step is the unit current times the degeneration resistance and needs no matched current sources. The
   first stage (96 fins on 172, behind the steering switch) carries the latch (73-fin pairs on 160 fins) on
   its outputs. Two hold pairs on their own 176-fin tail pull the latch towards the new state from each
   trip until the delayed state has followed it, which replaces the state and blanking pushes. While
   ``track`` is low the first stage's current is dumped to vdd and the latch keeps the state.

   Tried and not kept (a copy of the cell at ss, nominal devices, quick): a linear stage with a peaking of
   about 2 between DC and 10 to 20 GHz, twice the current, a larger latch and a small capacitor at the
   stage's outputs gave k = 1.86 at 26.4 mV of hysteresis, sigma_n 1.681 mV and 2.47 mA of supply. Over its
   variants k x sigma_n stayed between 3.1 and 3.3 mV. Its input tail kept 23 mV of headroom, the trim step
   rose to 3.2 to 3.3 mV, the worst offset before trim was 19.5 mV over 30 seeds, the hysteresis fell to
   22.4 and 21.2 mV at tt and ff, and its peaked second lobe flipped the state on doublets above about
   225 mV, which 15 um reaches above about level 7.

Sensitivity search without a bracket
   The sensitivity search of ``benches/rx_cmp_bench.py`` took the largest amplitude it tried as a pass,
   and behind the linear stage it returned no trip amplitude when that amplitude failed. The search now
   steps by a factor of 1.5 from 50 mV, down until an amplitude fails and up until one passes, within 1 mV
   and 0.8 V, and bisects between the two. It fails when it finds no amplitude on one side.

Overshoot of fast returns to rest
   The static deck's delay test stepped the input from -60 mV back to 0 in 50 ps. Behind the peaking stage
   that step overshot by about 24 mV and tripped the comparator before the step under test, so the delay,
   blanking and skew tables could not be made. Each return to rest now takes 500 ps in
   ``benches/tb_rx_cmp.sp`` and 200 ps in the window runs' preset and delay steps, every measure is cleared
   before it is taken, and a delay that is not positive fails the run. The offset bench moves towards each
   trip window at 0.15 mV/ps for the same reason.

Trim step with small offsets
   With offsets before trim of about 10 mV most seeds trimmed at the middle code, and the offset bench
   learnt no mission-mode step from them. Until three steps are learnt, each seed's ramps now also take a
   code eight from the middle on the far side of its own code. Without a measured step the bench prints
   both hold margins as untrimmed.

Steering switch loading the window
   The first linear-stage cell had a 240-fin steering switch, which raised the comparator's ``track`` pin
   from 6.97 to 10.25 fF (tt). Four comparators on ``track_a`` slowed its edges until the characterisation
   at tt measured a fall tail of 315.7 ps (half supply to a tenth) and a rise tail of 1618 ps, since many
   edges no longer reached a tenth or nine tenths of the supply before the next one, and it stopped at the
   hand-over run ("window 4 leaves no room for its edges"). At ss the clock-path sweep found no rise that
   reached nine tenths. The switch is now 152 fins. The figures below come from the characterisation's
   clock-path sweep and from the bench's operating-point check, on copies of the cell with the switch
   changed.

   ======  ===========  ==================  ==================  ====================
   Fins    Pin (fF)     Fall / rise, tt     Fall / rise, ss     Least headroom, ss
   ======  ===========  ==================  ==================  ====================
   240     10.25        315.7 / 1618 ps     no rise             61.9 mV
   176     7.82         20.8 / 23.8 ps      33.7 / 3100 ps      56.5 mV
   152     6.91         18.6 / 21.2 ps      25.3 / 373 ps       53.3 mV
   144     6.61         17.9 / 20.4 ps      24.3 / 104 ps       52.1 mV
   ======  ===========  ==================  ==================  ====================

   The least headroom is the first stage's tail (``Mtail1``, track high) in every row. At 152 fins the
   pin and the tt tails are those of the single-stage cell (6.97 fF, 18.8 and 21.4 ps). The rise tail at
   ss is still long at every size, because at some codes ``track_a`` falls again before it reaches nine
   tenths of the supply. The model reads only the fall tail.

Doublets of the new cell
   The characterisation at tt (``python3 -m model.characterise`` as ``make budget`` runs it) found that no
   doublet of the driver rings, against 11 of 18 cases with the single-stage cell. 23 of its 27 cases lock
   from rest, from level 2 at 15 um up, against 10 of 18 before: where the first lobe finds the comparator
   on its side already, the comparator trips the other way after it (see the level deck below). Every case holds from at most its own induced voltage except level 3 at 28 um (42.0 mV at
   the pins), whose first lobe does not trip the comparator. The model's testbench marks one held doublet
   as ringing for its ringing checks when the tables have none, and its trim check plants offsets of
   +-12 mV, because the range less the hysteresis now covers about +-17 mV at tt against about +-29 mV
   before.

Results of the linear-stage cell
   The figures come from ``python3 benches/rx_cmp_bench.py --corner C --jobs 1`` (nominal devices, 30 seeds
   for the bench's own offset) and from ``signoff sim signoff/slice.toml offset --corner C -j 1`` (30 seeds,
   two-pass trim, wires doubled in brackets), both on the schematic with the 152-fin switch.

   ==================================  ==============  ==============  ==============
   Figure                              tt              ss              ff
   ==================================  ==============  ==============  ==============
   Static hysteresis (mV)              25.44           26.22           27.57
   Trim step, ramps (mV)               2.754           2.841           2.790
   Trim range (mV)                     +-42.7          +-44.0          +-43.3
   15 / 27 / 40 ps trip (mV)           40.2 / 29.1 /   60.5 / 41.7 /   37.6 / 28.6 /
                                       23.6            32.3            24.4
   k at 27 ps                          1.14            1.59            1.04
   k x sigma_n (mV)                    1.50            2.54            1.25
   sigma_n (mV)                        1.315           1.599           1.199
   Decision (ps after peak)            -1.1            -0.7            -1.4
   Supply current (mA)                 3.38            3.34            4.11
   Least headroom (mV)                 142.5           53.3            166.7
   Largest doublet held (mV)           743             606             842
   Offset before trim, bench (mV)      11.28           11.86           11.25
   before_mv                           9.99 (9.98)     8.51 (10.56)    9.12 (9.40)
   residual_mv                         3.18 (3.33)     3.44 (2.92)     3.61 (3.72)
   mission_step_mv                     2.82 (2.82)     2.95 (2.81)     2.67 (2.78)
   hysteresis_mv, worst seed           23.28 (23.33)   26.83 (26.81)   23.76 (23.85)
   hold_sigma                          16.25 (16.36)   16.11 (16.26)   19.74 (19.87)
   hold_check_sigma                    11.96 (12.06)   12.42 (12.73)   15.28 (15.21)
   tail_headroom_mv                    142.5           53.3            166.7
   cpu_minutes                         8.58 (8.19)     7.66 (7.50)     10.52 (9.66)
   ==================================  ==============  ==============  ==============

   Every seed trimmed at every corner (offset_seeds 30). No doublet of the driver at 15 um flipped back,
   up to level 15 scaled by 1.5. The least headroom at ss is the first stage's tail with ``track`` high,
   and at tt and ff the bias mirror's ``Mload_d``. At 8 Gb/s the supply current comes to 0.30, 0.28 and
   0.38 pJ/bit at tt, ss and ff for each comparator.

Level deck with the linear-stage cell
   The level deck (``signoff sim signoff/slice.toml levels --corner C -j 1``, schematic) holds levels 13 to 15 at
   ss, levels 10 and 15 at tt (the highest holding from the lowest is 10) and no level at ff, against 13 to 15,
   12 to 15 and 10 to 14 with the single-stage cell, so the specification's row on levels holding is missed at tt
   and ff. Except at level 6 at ff, which flips from both states, every failure comes from the high power-up
   state, where the first lobe of the clock and of the data finds the comparator on its side already. The
   comparator then trips the other way about 30 to 70 ps after that lobe's peak, although it follows every first
   lobe from the low state. At tt the pins' undershoot 12 ps after the peak is -31 to -34 mV at levels 9 to 11
   but only -16 mV at level 13 and -11 mV at level 15, well below the trip amplitude at rest. A first lobe that
   asks for no trip therefore drives the latch the other way through the linear stage, and since no trip came
   before it, no hold pair is enabled against it. The data comparator, whose bench window is high for half a UI
   around each peak, holds at level 15 at every corner. The clock comparator, listening with ``hold`` high, flips
   at every level from 11 at tt and from 6 at ff. This is the doublet that locks from rest in the
   characterisation, and it is open.

   ======  ==================  =====================  ===============  ===========
   Corner  Levels holding      Clock passes from      Own residue max  CPU minutes
   ======  ==================  =====================  ===============  ===========
   tt      10, 15              10                     10.30 mV         5.94
   ss      13 to 15            none (misses, high)    4.98 mV          6.36
   ff      none                none                   17.81 mV         7.37
   ======  ==================  =====================  ===============  ===========

   The cell with the 240-fin switch gives the same verdicts at tt (levels 9, 10 and 15 hold, 11 to 14 flip
   from the high state, 6.89 CPU minutes), so the switch is not the cause. Lobes 13 ps wide at the base that
   ask for no trip, driven by the bench's window deck with ``track`` held high, confirm the trip the other
   way. With no second lobe at all, 63 and 95 mV at the pins leave the state, and 127 mV (tt) or 123 mV (ff)
   trips the comparator the other way. With a second lobe of 0.4 of the first lobe's height and twice its
   width, 95 mV (tt) or 92 mV (ff) already does. The first lobe alone, passed through the peaking stage, can
   therefore flip a comparator that it finds on its side, and the pins' second lobe lowers the amplitude at
   which it does.

   At ss the clock comparator misses from the high state at every level, without an extra edge. At level 15
   its first trip, a fall at 959 ps after a long rest, leaves ``late`` at 0.31 V 90 ps later, against 0.13 V
   after the same trip in steady running, because the delayed state has settled further. The hold after that
   trip then still covers the next rising lobe (peak near 1060 ps), and from the next lobe on the comparator
   follows. The self-timed blanking after a fall at ss is 88.6 ps against 75.1 ps after a rise (bench).

Linear-stage cell at the slow corner with passives low
   ``python3 benches/rx_cmp_bench.py --corner ss_passives_low --jobs 2`` (commit 5e94cd8, nominal devices,
   30 seeds, headers from ``make crossed``: ss devices, 0.665 V, 100 C, res_scale 0.85, cap_scale 0.90) gives
   15, 27 and 40 ps trips of 49.2, 34.6 and 27.4 mV, k of 1.75 at 27 ps with sigma_n of 1.70 mV (k x sigma_n
   2.97 mV), a static hysteresis of 19.8 mV, a trim step of 2.97 mV over +-46 mV, a worst offset before trim
   of 12.4 mV over the 30 seeds, blanking of 67.6 ps and 4.42 mA of supply. Every doublet of the driver at
   15 um from level 4 up to level 15 scaled by 1.5 (606 mV) is held, and no doublet flips it back. The first
   comparator did not trip on a 15 ps lobe of 150 mV there, so the linear stage mends that. Two figures fall
   short of the comparator's targets at this corner: the hysteresis is 19.8 mV against about 26, and the
   least headroom is 13.5 mV (``Mtail1``, ``track`` high) against the 50 mV rule. Their causes were not
   traced, and neither was reworked; the lane, the offset bench and the hold rules were not run at this
   corner.

Clock comparator's own window with the linear-stage cell
   ``benches/tb_clk_own_window.sp`` (run with ``make sim`` from copies that name the tt and ff headers)
   counts 16 comparator edges in 16 UIs at every corner, with no error.

   ======  ================  ================  ==============
   Corner  Closes after      Reopens after     Reopen skew
           rise / fall (ps)  rise / fall (ps)  (ps)
   ======  ================  ================  ==============
   ss      35.0 / 34.8       71.8 / 70.4       1.43
   tt      26.6 / 26.3       59.5 / 60.0       -0.50
   ff      22.5 / 22.3       49.7 / 50.6       -0.90
   ======  ================  ================  ==============

   The reopening is within 1 ps of the single-stage cell's at every corner.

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

   The window then closed on the comparator's own edge and reopened where an RC ramp of that edge (9 kohm,
   10 fF) crossed its mean. In a deck of the clock driver, the 43 um coil row and the clock receiver, every
   lobe fell inside the window at the three corners and the four crossed corners, opening 18 to 49 ps
   before the lobe's peak and closing 28 to 39 ps after it. The window now reopens where the ramp passes a
   squarer's own trip point (see the clock comparator's own window at ss below).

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

Interpolator graded at one corner
   The slices were graded at ss alone, and at tt the deskew bench's nominal run stepped 8.62 ps (8.26 ps at
   ff) against 4.94 ps at ss. At tt the first quadrant of group A was 54.8 ps and the second 70.2 ps, and
   inside each quadrant the steps ran from 2.2 ps at the ends to 8.6 ps in the middle. Three causes were
   separated by nominal runs of the deskew bench at tt, ss and ff (one transient of 32 codes each, about
   1 CPU minute):

   * The mixer output carried enough third harmonic at tt and ff that a code moved the crossing mostly in
     the middle of a quadrant, a staircase. A 6 fF capacitor across the mixer output took the tt step from
     8.62 to 5.51 ps and the ff step from 8.26 to 6.52 ps. Heavier filtering (10 fF) left only about 11 mV
     at the limiter input at ss, against several millivolts of limiter offset, so the coupling capacitors
     into the limiter went from 8 to 20 fF and their bias resistors from 10 to 5 kohm, which brought about
     26 mV at ss.
   * The quadrature itself moved with the corner. With identical input networks on the four gates, the
     i-to-q quadrant was 56.4, 64.1 and 52.5 ps at tt, ss and ff. Ideal sine waves in place of clk_quad gave
     62.4 to 62.8 ps at all three corners and steps of 4.8 to 5.1 ps with the old grading, and ideal sine
     waves at the polyphase filter's input gave 61.7 to 63.5 ps. The square drive of the filter was the
     cause: its harmonics reach the four outputs unlike one another, so each output's shape differs and
     the pairs' crossings move with the corner. The unequal input networks of i and q in clk_pi corrected
     this at ss only, and were made alike.
   * The drive's duty error at ss leaves a common-mode second harmonic on both filter inputs. A low-pass
     with its capacitor across the pair removed the third harmonic (0.12 to 0.06) but not this, which then
     stood at 0.35 of the fundamental at ss, and group B's third quadrant stepped up to 7.8 ps. The drive
     filter is now two RC sections with their capacitors to ground (1.5 kohm, 50 fF, 1.5 kohm, 20 fF a
     side), which leaves 0.01 of second and 0.06 of third harmonic at the filter input at ss. The buffers'
     feedback resistors went from 22 to 47 kohm to make up the loss.

   The gate bias resistors went from 15 and 30 kohm to 7 kohm, which places the gate high-pass near 4 GHz.
   The swing at the pair gates then falls less from ff to ss, the pairs compress more nearly alike, and the
   step profiles of the three corners come closer. The slices were then graded from the measured step
   profiles of all four sampler clocks at tt, ss and ff together, by the grading that minimises the
   largest step over the three corners, once and then once more from the graded result.

   ======================================== ========= ========= ========= ==========
   Nominal run of the deskew bench           tt (ps)   ss (ps)   ff (ps)   note
   ======================================== ========= ========= ========= ==========
   Slices graded at ss                       8.62      4.94      8.26      before
   6 fF across the mixer                     5.51      6.78      6.52
   10 fF across, 8 fF into the limiter       5.89      6.41      5.52      11 mV at ss
   6 fF across, 20 fF into the limiter       5.75      5.88      6.35
   same, alike gate networks                 6.70      6.16      7.53
   same, drive filter across the pair        5.40      7.25      5.80
   same, 7 kohm gate bias                    5.68      7.85      6.37
   same, drive filter to ground              5.71      6.65      6.06
   first grading at three corners            5.38      5.60      5.52
   second grading                            5.32      5.30      5.48
   ======================================== ========= ========= ========= ==========

   Two attempts that failed are kept here. Raising every slice current by half (resistors times 0.67)
   raised the limiter input by only 15%, since the tails then sit lower. Ideal current sources in place of
   the slice resistors left the quadrants exactly where they were, so the tail's common-mode response is not
   what moves them.

   The quadrants still differ by the corner: the i-to-q quadrant is 62.9, 64.6 and 59.9 ps at tt, ss and ff
   in the graded run, so the largest nominal step stays near 5.3 to 5.5 ps however the slices are graded. A drive
   that is a sine at every corner (for instance from a duty-corrected divider or a third filter section with
   more gain after it) would take the steps down to about 5 ps.

Mismatch on the graded interpolator
   The sign-off deskew bench at ss on these cells (nominal and five mismatch seeds) gave a largest step of
   6.54 ps (seed 3, ckab) against the 6 ps limit, and a range of 134.26 ps. The nominal run gave 5.31 ps,
   so mismatch adds 1.2 ps, against 0.66 ps with the slices graded at ss alone (4.95 ps nominal, 5.61 ps
   over the seeds). The worst seeds fall on the complement outputs. The limiter input at ss is about 26 mV
   now against about 38 mV before, and the gate swing is smaller, so the same device offsets move the
   crossings further. This is not yet confirmed by a run. The cells in the tree stay graded at ss alone until the step over the
   seeds is below 6 ps at every corner, so the graded cells described here are not the ones in the tree.

Limiter input and settling on the graded interpolator
   With the slices graded at tt, ss and ff together, the deskew bench at ss stepped 5.31 ps with nominal
   devices and 6.54 ps over its five seeds (seed 3, ckab). The limiter input was smaller than had been
   thought. A probe of the nominal deck at ss shows 11 mV of swing on each side of the limiter input (22 mV
   peak to peak), 20 mV on each mixer output, 25 mV on the pair gates and 48 mV on i and q.

   Seed 3 was then run with the threshold shifts of one group of devices at a time, the others drawn but
   multiplied by zero so that every device keeps its own draw. The limiter is the largest part:

   =================================== ================= ==================
   Devices with mismatch (seed 3, ss)  largest step (ps)  worst step change
   =================================== ================= ==================
   none (nominal)                      5.31
   all                                 6.54               2.90
   limiter (first stages, reference)   6.16               2.37
   input pairs                         5.82               2.19
   slices                              5.62               0.66
   clk_quad                            5.36               0.82
   clk_buf                             5.33
   =================================== ================= ==================

   Two effects were found. Each first-stage inverter was biased from a shared replica, and the offset
   between them (a few millivolts) stands against only 11 mV of swing. The crossing then moves with the
   swing of the mixed phase, which falls to 0.71 of its end value in the middle of a quadrant, so the
   steps inside a quadrant moved by up to 1 ps on one seed. The second effect is settling. A code change
   moves the mixer's output level, and the coupling capacitor passes that step to the limiter, whose bias
   settled with a time constant of about 360 ps. At the edge the bench reads, 450 to 700 ps after the
   change, the delay was still moving by up to 2.4 ps a period at ss (0.6 ps at ff). Where a seed moved
   the first edge after 450 ps to the next period, a step read 2 ps short or long. With mismatch on the
   pairs, each quadrant's own pair offsets set the size of that level step, so the first step of each
   quadrant (codes 0, 14 and 28) carries the difference between two quadrants.

   Each first stage is now biased through 30 kohm from its own output, and the replica inverters are
   removed. A stage biased at its own trip point has no offset of its own, and the second stage's offset
   is divided by the first stage's gain. The bias loop also shortens the level step: at ss the delay
   still drifts by up to 1.2 ps a period when the testbench reads it, against 2.4 ps before. With 50 kohm
   the limiter input at ss was 12 mV, so the square wave fed back is small, unlike the 66 mV of the
   earlier self-biased limiter.

   The slices were graded again at tt, ss and ff together, first with the largest step plus a margin
   minimised (0.8 ps on the first step of a quadrant, 0.35 ps on the last and 0.25 ps on the rest). They
   were then graded on the measured step profiles of every seed: at ss and on the wire-doubled twin, and
   once more with the seeds at tt added, with the nominal profile at ff plus 0.35 ps standing in for its
   seeds. Each step is taken to scale with its slice's current, and each quadrant keeps its length. The
   grading predicted the sign-off figures within 0.1 ps.

   At tt, seed 5 reshapes the second quadrant of ckab. The steps after codes 16 to 18 grow by 0.5 to
   0.8 ps and the last steps of the quadrant shrink, so its length hardly changes. Before the last grading
   that quadrant already stepped 5.5 ps at tt with nominal devices, because the quadrants differ from
   corner to corner, and the seed took it to 6.32 ps. A quadrature that holds over the corners would give
   the grading room.

   Every figure below is the deskew bench's own measurement on the schematic netlists. The first row is
   the earlier sign-off run, the last row the sign-off runs of the final cells, and the rows between are
   single transients of the nominal deck and of seed 3, or of all five seeds where the last column has no
   seed named.

   ========================================= ============ ============ ============ ==============
   Deskew bench, nominal step (ps)            tt           ss           ff           ss over seeds
   ========================================= ============ ============ ============ ==============
   graded cells, replica bias                 5.32         5.31         5.49         6.54
   1.5 kohm bias from the replica                          (1)
   self-bias 50 kohm, old grading                          5.85                      7.03 (seed 3)
   same, graded again                         5.41         5.45         5.34         6.61
   self-bias 30 kohm, old grading             5.58         5.53         6.13         6.35 (seed 3)
   self-bias 20 kohm, old grading                          5.80                      6.71 (seed 3)
   30 kohm, 8 fF onto the pair gates                       5.38                      6.47 (seed 3)
   30 kohm, graded with margins               5.48         5.53         5.61
   same, graded again                         5.48         5.51         5.51         5.92
   graded on the seeds at ss                  5.48         5.57                      5.85
   graded on the seeds at ss and tt (final)   5.52         5.61         5.63         5.90
   ========================================= ============ ============ ============ ==============

   (1) The drift after a code change stayed at 2.8 ps a period, and the limiter input fell from 11 to
   8.2 mV. The limiter bias was not the slow part. The mixer's own output (4 kohm against about 35 fF)
   and the code-dependent tail current leave the level step, and the bias loop can only shorten it.

   The 20 kohm bias settled no better than 30 kohm and raised the nominal step at ss to 5.80 ps. Larger gate coupling capacitors
   (8 fF and 4 kohm in place of 4 fF and 7 kohm) changed the worst seed's step by only 0.1 ps and were
   not kept.

   The remaining mismatch is mostly on the input pairs. On the 50 kohm cells, seed 3 at ss stepped 6.46 ps
   with mismatch on the pairs alone, 5.47 ps on the tail switches alone and 6.61 ps on every device, and
   the pairs move the first step of a quadrant by up to 0.8 ps at ss. Making the slices true current sources would remove the code-dependent mixer current that
   carries it: every slice switch now has its gate at vdd, so its source follows the tail and the slice
   behaves as a resistor to the tail node (the tails sit at 150 to 320 mV at ss).

   The sign-off runs of the final cells (``signoff sim signoff/slice.toml deskew``, one core, schematic
   netlists) gave:

   ===================== ============= ============= =============== =============== ===========
   Point                  step nominal  step, seeds   range nominal   range, seeds    CPU minutes
   ===================== ============= ============= =============== =============== ===========
   tt                     5.52          6.00          136.91          135.53          8.20
   ss                     5.61          5.90          139.03          138.11          9.21
   ss, wires doubled      5.63          5.91          138.86          137.82          9.83
   ff                     5.63          6.30          135.20          132.99          9.97
   ===================== ============= ============= =============== =============== ===========

   Steps and ranges are in ps. The tt figure meets the 6 ps limit with nothing to spare, and ff misses it:
   seed 5 steps 6.30 ps on ckab and seed 4 6.02 ps on ckbb, against 5.63 ps with nominal devices. The ff
   seeds were not in the grading, which stood in 0.35 ps over the nominal ff profile for them, and they
   add up to 0.67 ps. Against the cells graded at ss alone (tt 9.34, ss 5.61, ff 9.70 and 5.95 ps with
   wires doubled, over the seeds), these cells are better at tt, ff and with wires doubled but worse at
   ss, and they meet 6 ps everywhere except at ff. They are therefore not taken into the design. The next
   grading should take the ff seeds' profiles in as well, and the quadrant spread between corners is what
   leaves it no margin.

Dynamic word-clock divider
   ``clk_div2`` was a true single-phase divider of 1-fin devices whose toggle node floated while ``ck`` was
   low. It is now a static master-slave flip-flop with transmission gates, a keeper in each latch, local
   clock phases from two inverters, and the same output chain, with the delay capacitor cut from 1.5 fF to
   0.8 fF so that ``q`` follows ``ck`` as before. It has 28 FinFETs against 17 (22 more in the lane, which
   holds two). A deck of the divider chain with the lane's loads (``clk_buf``, both samplers, pin loads on
   the sampler clocks and ``rx_demux`` on ``ck2`` and ``ck1``), 10 ns from power-up, gives every edge at
   tt, ss and ff with wire loads doubled:

   ====== ========== ================= ================= ================ =================
   Corner Wire scale ``ck2`` edges     ``ck1`` edges     ck to ck2 (ps)   ck2 to ck1 (ps)
   ====== ========== ================= ================= ================ =================
   tt     1.0        every one         every one         68.0 (67.3)      73.7 (73.0)
   ss     1.0        every one         every one         96.9 (98.2)      104.2 (105.6)
   ff     1.0        every one         every one         50.5 (48.7)      55.4 (53.4)
   tt     2.0        every one         every one         86.8 (82.3)      92.8 (88.1)
   ss     2.0        every one         every one         124.6 (120.3)    132.5 (128.0)
   ff     2.0        every one         every one         63.4 (59.0)      68.7 (64.0)
   ====== ========== ================= ================= ================ =================

   Figures in parentheses are the dynamic divider's in the same deck. Every gap between rising edges after
   2.5 ns was one period of ``ck2`` (500 ps) and of ``ck1`` (1 ns). A first static version with the old
   1.5 fF took 98.6 ps from ck to ck2 at tt with wires doubled (16 ps more than the dynamic one), and 0.7
   and 0.9 fF gave 66.3 and 69.7 ps at tt, so 0.8 fF was kept.

Word clock lost with wire loads doubled
   The ss lane's doubled-wire twin counted 8 word-clock edges where 16 were due. The divider was not the
   cause: the dynamic divider counts every edge at ss with wires doubled in the chain deck above, and in
   the twin's waves ``cka`` itself runs at half rate once ``hold`` is released at 2 ns. From then on the
   clock comparator toggles twice in every 500 ps (edges 155 ps and 345 ps apart) while its own window
   (``track_clock``) stalls, so the clock comparator's window misses every other lobe. The 15 um point at
   ss stopped in the same way with nominal wires. With the static divider the ss twin stopped again, with
   9 word-clock edges where 16 were due: the clock comparator's rising edges came a median 469 ps apart
   after 2.5 ns, against 250 ps, and ``ck1`` followed ``cka`` by four. The window is placed by the RC ramp
   and squarer of ``rx_clock``, which open it 17.2 ps before a clock lobe's peak at ss with nominal wires;
   this is left open.

Level deck
----------

The level deck (``benches/levels.py``) runs the driver, the coil row at 43 um and two comparators at each
level from 1 to 15. The victim D2 and the clock are driven as one enabled unit of the drive word beside one
disabled unit of the rest, and the other group's D1 and D3 switch together half a UI after D2. The data
comparator on D2 gets a bench window that is high for half a UI around each expected peak, and the clock
comparator gets the window of ``rx_clock`` with ``hold`` high, so only its self-timed blanking stands
against its second lobe. Each comparator is preset high and then low by its trim (code 0 from power-up for
600 ps, later code 31 for 150 ps, each followed by code 15) with every transmitter idle, then the clock runs
alone, then data and both neighbours run with it. A level holds when the data comparator follows every first lobe from both states
with no other output crossing, and the clock comparator does the same up to its pass level plus two.

Level deck results
   With the old unit, 12 and 13 held at tt (the clock comparator followed its second lobe from the high state
   at level 14 and from both states at level 15) and 14 and 15 at ss (the data comparator flipped at level
   13). With the new unit, levels 12 to 15 hold at tt, 13 to 15 at ss and 10 to 14 at ff, from both power-up
   states, and 11 to 14 at ff_hot_low (levels 9 to 15 run). With the old unit at ff (levels 12 to 15 run) no
   level held: both comparators followed the second lobe from the high state at 12 and 13, and the clock
   comparator from both states at 14 and 15. The clock comparator first follows at levels 11 (tt), 13 (ss) and
   10 (ff). At ff level 15 the data comparator follows the second lobe from both states (so does the clock
   comparator, which is above its pass level plus two there): the own residue is 17.8 mV against a hysteresis
   of about 13.8 mV, so the top level at ff is open. Each corner took 12.3 (ss), 12.9 (tt) and 15.5 (ff) CPU
   minutes with six clock UI before the data. With four the tt verdicts were the same and the run took 14.7
   CPU minutes on a machine busy on about 7 of its 8 cores, so the deck is still above about 10 CPU minutes a
   corner. The old unit took 10.4 (tt) and 10.6 (ss) CPU minutes.

Energy at 15 um
   At tt and 15 um the logic trains level 3 with clock level 4 on the model. The driver deck gives 0.178
   against 0.105 pJ/bit at word 3 and 0.223 against 0.126 pJ/bit at word 4, and the lane at that point,
   run by hand with the new unit, gives 0.390 pJ/bit (0.331 pJ/bit with the old unit in CI) with no error
   in 128 bits.

Clock span cut before its last lobe
   The deck judges the clock comparator from its preset to just before the data segment. When a slow
   decision was allowed up to 85 ps after the peak instead of 60 ps, the fixed end of that span dropped the
   last clock lobe from the judgement, its crossing counted as an extra trip, and the clock comparator
   flipped at every level from 12 up at tt on every candidate unit. The span now ends after the last clock
   lobe's own bound, and a test checks that a missed last clock lobe is found.

Output bounce at the edge of sensitivity
   Near the smallest level that trips (levels 9 to 11 at tt) the comparator's output pulses for 4 to 9 ps
   and falls back, or pulses and then holds. Each pulse is an extra edge into the clock path or the
   samplers, so the deck counts it as a flip, and the lowest level holding is the first level without one.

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

Offset bench past the third untrimmable seed
   Under the planted trim-sign fault the offset bench still trimmed all 30 seeds, 20 of which failed at
   ff, and its three corners took 10.2, 10.5 and 5.9 CPU minutes. Since two of those ran at a time, the
   fault alone set the 16 minutes of the faults check. The bench now stops once three seeds have failed to
   trim, prints which seeds were not run and counts only the trimmed seeds, since the residual has no value
   by then. A clean run is unchanged. With the fault at tt and wire loads doubled it stopped after seeds 1
   to 3 in 0.54 CPU minutes (``signoff sim signoff/slice.toml offset --corner tt`` on a patched copy).

Aggressors timed by a fixed serialiser delay
   The neighbours' drivers were fed from full-rate bench sources placed a fixed 150 ps after the phase
   edges, so their lobes did not fall half a UI from the victim's (48.5 ps instead of 62.5 ps at tt). The
   lane now measures, at the corner and the trained level, the delay of the victim's own ``tx_ser4`` and
   ``tx_drv`` predriver against that of a bench source feeding a neighbour's predriver, by direction, in a
   short deck of about 200 FinFETs (0.12 to 0.15 CPU minutes). Each neighbour's source edge then leads by
   that skew: 161.9 ps (rise) and 160.6 ps (fall) at ss, 155.1 and 153.1 ps at tt, 151.3 and 149.0 ps at ff,
   173.8 and 172.5 ps at ss with wire loads doubled. The lane prints where each
   neighbour's own lobes peak after the victim's: 64.8 to 65.5 ps at ss and 62.7 to 63.1 ps at ff
   (D1, D3 and D4), against 62.5 ps.

Clock coil with one neighbour
   D4 was silent, so the clock comparator's window saw only half of its crosstalk. The two-neighbour point
   now drives D1, D3 and D4, which adds one neighbour driver (20 FinFETs).

Group A neighbours in the victim's deaf half
   Every neighbour was shifted by half a UI, so at the eight-neighbour point D0, D5 and D7 (even positions,
   group A) launched in the victim's deaf half. Each coil now takes its group from its position in the row,
   at every point.

Worst offset seed on the victim
   No lane run carried mismatch. At ss the victim's ``rx_bias``, ``rx_cmp`` and both samplers now carry
   seed 22 of the offset bench (the CI run of 63d9fcc at ss left it the least distance from 0 V to its
   nearer trip point, +11.89 and -3.37 mV). The seeded cells are drawn in the offset bench's order, and a
   print of ``delvtrand`` on three devices gave the same values in both decks. The model that trains the
   logic carries no mismatch, so the victim's trim comes from the logic's first-pass search (``track`` held
   high) on its own transistors: up-trip code 12, down-trip code 16, trim 14, where the model gave 16.

Clock comparator from one power-up state only
   The clock comparator powered up low in every run. At tt its latch now has one more device that pulls
   ``pre_n`` low until 0.35 ns, and the clock transmitter idles until 0.5 ns, so the comparator starts high
   and the first clock lobe meets it from the other state. The lane prints the state that it starts from.

Window margin at the latch's zero crossing
   ``track_margin_ps`` timed a decision where the latch's differential voltage crossed zero, which a late
   decision passes long before it has regenerated. A decision is now timed where the latch has reached half
   of its settled swing, and a crossing that turns back before that is no decision. The lane also holds the
   rise of ``track`` against the other group's lobe: a lobe of a neighbour of the other group, taken at that
   neighbour's own receive coil, has died once it is below 10% of its peak, and the margin is the time from
   there to the next rise of ``track``. The input pair is steered off while ``track`` is low, so only the part
   of that lobe still alive at the input when ``track`` rises can reach the front end. ``track_margin_ps`` is
   the smaller of the two at the trained code. The deck runs the trained code only, so the margin over two
   codes either side (``track_margin_codes_ps``) is estimated by moving both edges along the corner's
   clock-path table.

Lane at 43 um after these changes
   ``signoff sim signoff/slice.toml lane --corner C -j 1 --at distance_um=43 --at neighbours=2 --at rate_gbps=8
   --at wire_scale=W``, run from a copy of the tree with this static divider and the comparator and driver before their
   changes below, schematic netlists:

   ========================= ======== ====== ========= =========== ================= =============== ===========
   Point                     Errors   Bits   Window    Track       Track, two codes  Phase error     CPU
                                             (ps)      margin (ps) either side (ps)  (ps)            minutes
   ========================= ======== ====== ========= =========== ================= =============== ===========
   ss, seed 22               25       128    35.79     -12.34      -21.2             -26.77          15.75
   tt, clock preset high     51       128    94.04     none        none              -3.05           17.89
   tt, no preset (by hand)   0        128    112.51    21.58       15.58             -12.52          19.49
   ff                        0        128    113.94    8.94        0.91              -7.61           19.79
   ss, wires doubled         none     none   none      none        none              none            15.64
   ========================= ======== ====== ========= =========== ================= =============== ===========

   Run again with the changed ``tx_drv_unit`` and characterisation, and the comparator before its change:

   ========================= ======== ====== ========= =========== ================= =============== ===========
   Point                     Errors   Bits   Window    Track       Track, two codes  Phase error     CPU
                                             (ps)      margin (ps) either side (ps)  (ps)            minutes
   ========================= ======== ====== ========= =========== ================= =============== ===========
   ss, seed 22, code 14      26       128    55.29     -22.97      -31.38            42.78           21.98
   tt, preset high, code 26  0        128    110.99    11.01       -3.41             -0.75           24.23
   ========================= ======== ====== ========= =========== ================= =============== ===========

   At ss the victim flipped at rest 17 times, and the fall margin was 4.02 ps. At tt the clock comparator
   started high and locked to the first lobes with the changed driver.

   The first ss run printed ``track_margin_ps = -55.23`` with a first version of the margin that still counted
   the latch's flips at rest as decisions; the same wave measured with the final code gives a fall of
   12.93 ps after the latest decision and a rise 12.34 ps before the other group's lobe has died. The tt
   run without the preset is a hand copy of the bench with the preset moved off every corner. The ss twin
   stopped with 9 word-clock edges where 16 were due (see below).

Rest flips in the deaf half at ss
   With seed 22 (trim 14) the victim's latch flipped to 0 at rest 22 times in 128 bits, every time while
   ``track`` was fully low (0.01 V), 12 to 20 ps before it rose again and on the flank of a neighbour's
   lobe. Its nearer trip point is 3.4 mV from 0 V, and the window's rejection of the other group's lobe
   (D1 and D3 both switching bring up to 0.6 of a 78 mV lobe) does not keep the state there. This is the
   comparator's hold margin of the review, now shown on transistors; the lane prints these flips as
   ``rest_flips``.

Clock comparator locked one lobe late
   Preset high at tt, the clock comparator let each first lobe pass and tripped on its second lobe: every
   output edge came 53 to 62 ps after a first lobe, in the opposite direction to it. The forwarded clock,
   both sampling phases and both windows then sat half a lobe late, every data lobe fell in the deaf half
   (``track`` rose 97 ps before a lobe peak at least), and the lane made 51 errors in 128 bits. Powered up
   low, the same point made none. This is the second-lobe fault of the clock comparator that the review
   predicted from one power-up state.

Track margin short at ff and ss
   At ff the window closes 8.94 ps after the latest regenerated decision and opens 19.99 ps after the other
   group's lobe has died (at 10% of its peak, 5.8 ps after that peak at ff against 19.6 ps at ss). Both
   margins grow as the window moves later against the lobes, up to the point where it opens after the
   start of the lane's own lobe. ``clk_window`` also serves the clock comparator's own window, which at ss
   opens only 17.2 ps ahead of a clock lobe's peak, so a fixed delay belongs on the data window's instance
   in ``rx_clock`` (``delay_units``), not in the cell. In a deck of ``clk_window`` alone with 16 fF on each
   output, 8 units delay both edges by about 12 ps at ff and 15 ps at tt. The ff lane's own deck, rerun by
   hand with 8 units on the data window and the same codes, made 0 errors in 128 bits with a fall margin
   of 16.57 ps and a rise margin of 34.17 ps, the window opening 12.5 ps ahead of a lobe peak: the delay
   capacitor moves the rise of ``track`` about twice as far as its fall, because the pull-down of the
   XOR stage is weaker than its pull-up. The whole lane at ff with that change stopped in training, whose
   data step timed out on the model (cause timeout after 2,343 word clocks), so it was not kept. At ss
   the window sits about 28 ps early against the lobes (it opens 48.4 ps ahead of a lobe's peak at the
   median) and the victim flips at rest, so no delay alone mends that point.


Lane on the codes of a training that fails
   Once the model held first lobes against ``track``, the logic's data step ended without a level at every
   corner, and the lane ran on the codes where the step stopped, out of the eye. On the present tree
   (``signoff sim signoff/slice.toml lane`` at 43 um, two neighbours, 8 Gb/s, schematic) tt stopped at
   level 15 and phase code 14, where the data comparator decided only twice, so the point gave no figure.
   ss stopped at phase code 8 with 6 errors in 128 bits and a window of 81.2 ps, and then the bench's check
   found no lobe inside a track window. ff stopped at phase code 14 with 41 errors, a window of 53.1 ps
   and a track margin of -98 ps. At 15 um the training timed out at tt, so the energy point ran no
   transient. Every lane row fails until the windows leave the data step an eye that its rule can find.

Fall margin only over the decisions that happened
   ``track_margin_ps`` took the latest regenerated decision that the latch made, so a lobe that made none
   did not count. At ss, code 22, the lane printed 5.06 ps with 35 errors in 128 bits, while 29 of its 69
   own lobes had no decision at all. The fall margin now goes over every own lobe that asks for a decision
   (the latch sits on the other side 20 ps ahead of the lobe's peak), and a lobe that asks and gets no
   regenerated decision by 62.5 ps after its peak counts as decided only when ``track`` next rises, so the
   margin is then about -62 ps. The count is printed as ``lobes_undecided``. Measured again on the same
   wave, code 22 gives -59.79 ps with 10 of 50 asking lobes undecided (the others found the latch already
   where they asked it to go, after an undecided lobe). ``tests/test_lane_track.py`` has a missing decision,
   a decision after the fall, a decision to the wrong side, and two decisions in both orders.

Rise of track in the fall margin
   ``track_margin_ps`` was the smaller of the fall and rise margins, so a rise that clips the lane's own
   lobe, which the estimate counts as a voltage edge, set the project's hard-edge row. It is now the fall
   margin alone, and the rise margin is printed as ``track_rise_margin_ps``. ``track_margin_codes_ps`` moves
   the fall alone over the two codes either side.

Transistor eye at chosen codes
   The lane's deck was run outside the bench at fixed codes, through ``lane.run``'s own deck, stimulus and
   measurement functions, on the trims, clock level and serialiser skew that the bench takes at each corner
   (level 15, 43 um, two neighbours, schematic, the offset seed and its trim 15 at ss, clock level 15 at ss
   and tt and 12 at ff). Each point is 128 bits.

   ====== ==== ======== ========== ============ ========== ============================================
   Corner Code Errors   Window     Fall margin  Undecided  Cause of the errors
                        (ps)       (ps)         lobes
   ====== ==== ======== ========== ============ ========== ============================================
   ss     8    6        81.21      -45.68       0 of 64    second lobe after the early rise of track
   ss     9    0        100.68     -7.90        0 of 68
   ss     10   0        101.69     -2.70        0 of 68
   ss     20   0        105.82     44.24        0 of 68
   ss     21   8        85.47      -0.75        0 of 64    late decisions on lobes clipped by the rise
   ss     22   35       76.62      -59.79       10 of 50   lobes clipped by the rise
   tt     18   41       67.02      -53.45       25 of 42   decisions lost to the fall
   tt     19   28       67.98      -53.23       11 of 56   decisions lost to the fall
   tt     20   0        107.72     -7.56        0 of 68
   tt     22   0        109.88     5.64         0 of 68
   tt     2    0        112.45     30.18        0 of 68
   tt     4    4        94.55      -68.50       3 of 65    lobes clipped by the rise
   tt     6    54       93.57      -75.10       30 of 38   lobes clipped by the rise
   ff     4    18       78.38      4.51         0 of 55    12 flips at rest
   ff     8    5        89.75      20.26        0 of 65    2 flips at rest
   ff     14   41       53.05      -56.09       5 of 44    clipped lobes and 18 flips at rest
   ff     18   51       52.08      -49.28       10 of 11   clipped lobes and 47 flips at rest
   ff     24   63       66.52      -6.18        0 of 4     55 flips at rest
   ff     26   59       63.61      -9.55        0 of 7     48 flips at rest
   ====== ==== ======== ========== ============ ========== ============================================

   The window-limited eye on transistors is codes 9 to 20 at ss and 20 to 2 at tt. Decisions regenerate
   within 6 ps of the lobe's peak at the comparator's pins at every code that passes, and survive a half-supply
   fall of ``track`` up to about 8 ps ahead of them (ss, code 9), because the fall takes 23 ps from half
   supply to a tenth at ss and the input pair listens through it. A rise of ``track`` later than about 7 ps
   ahead of the peak leaves the lobe without a decision at ss and tt. At ff level 15 flips at rest at every
   code tried, as the levels bench found, so no code passes there, and the timing alone bounds the eye at
   about code 13 from above (rises from 6.6 ps ahead of the peak at code 14).

Model's place in the window-limited eye
   The lane prints ``centre_offset_codes``, which one transient can measure. The lower end of the
   window-limited eye is where the fall of ``track`` meets the latest regenerated decision, and the decision
   stays with the lobe while the fall moves with the code. The model's fall margin at the trained code
   (``model_track_margin_ps``, from the link model on the corner's tables) and the lane's then place each
   side's lower end at the code whose fall comes that margin earlier, read through the corner's table of
   the fall of ``track``, and the figure is the transistors' lower end less the model's. It is positive when
   the model's eye lies at lower codes. On the runs above with the final tables it gives -0.47 and -0.42
   codes at ss codes 10 and 20, +0.88, +0.58 and +0.69 at tt codes 20, 22 and 2, and +2.77 and +2.89 at ff
   codes 4 and 8, where the fall moves only 1.6 to 2.8 ps a code and the lane's fall spreads over 7 ps
   with the pattern.

Lane at ss with the model's decision timing
   ``signoff sim signoff/slice.toml lane --corner ss -j 1 --at distance_um=43 --at neighbours=2 --at
   rate_gbps=8 --at wire_scale=1.0`` (schematic): the logic's data step still ran out of levels on the model
   and left level 15, clock level 15 and phase code 10, now inside the transistor eye. The lane made 0 errors
   in 128 bits with a window of 101.69 ps, ``track_margin_ps`` -2.70 (no lobe undecided, against the 19.9 ps
   of the project's row), ``track_rise_margin_ps`` -26.81, ``model_track_margin_ps`` -5.45 and
   ``centre_offset_codes`` -0.57, in 8.99 CPU minutes (characterisation 2.16, Verilator build 1.23,
   transient 5.37). The model's window is 113.21 ps, 11.33% over the transistors', where the landed tree's
   model gave about 2% at ss. Its data edges now spread only by the lobe table's dependence on overdrive
   (about 3 ps between the lowest and highest overdrive at ss), while the step runs' delays spread 13 ps over
   the same overdrives and the transistors' edges spread 15.6 ps at the sampler's input.

Fall margin at ff set by the second interpolator's fine steps
   At ff, 43 um the logic centred code 5 and the lane kept 7.24 ps between the latest decision and the fall
   of ``track`` (``signoff sim signoff/slice.toml lane`` on be33707), against the 19.9 ps of the project's
   row. The Centre step sets the code five codes above the lower end of the window-limited eye, and the lower
   end sits where the fall comes about 3.5 ps before the latest decision, inside the 11.1 ps hand-over. The
   fall of ``track_a`` is the XOR's edge that the interpolator at code c + 14 sets, and at ff that
   interpolator's steps from code 14 to 19 are 1.8 to 2.9 ps, so in the clock-path table of the
   characterisation at ff the fall moves 1.59, 1.84, 2.07, 2.38 and 2.83 ps over codes 0 to 5 (10.7 ps in
   all), against 16.5 ps at tt and 20.5 ps at ss over the same codes. Five codes therefore give 10.7 ps less
   the 3.5 ps at the lower end, which is the 7.2 ps measured. Holding 19.9 ps at ff takes 23.4 ps of fall
   above the lower end, eight codes there (23.9 ps), which the graded interpolator's uneven steps within a
   quadrant at ff (1.4 to 8.5 ps) set and a rule in codes can't follow. The logic is unchanged.

Lane at 15 um after a failed framing step
   With the comparator with a linear stage, training at 15 um on the model at tt ends in its framing step
   with cause framing after 1,741 word clocks, level 4 and code 3 set, and the lane point gave no figure,
   because it ran only on a training that ended done or whose data step ran out of levels. A failed
   framing step leaves the level, the trims and the centred code in the registers, so the lane now runs on
   them as well and prints ``training_done = 0``. Run alone on commit 469c73d at tt, the point gave
   0.59 pJ/bit with 48 errors in 128 bits, a window of 80.5 ps and 53 own lobes undecided: the victim
   follows its later lobes once one is missed (the comparator's lock from rest).

Lane at 15 um on the model's own doublets
   ``signoff sim signoff/slice.toml lane --corner tt -j 1 --at distance_um=15 --at neighbours=2 --at
   rate_gbps=8 --at wire_scale=1.0`` (schematic): the logic skipped levels 4 to 11, whose eyes on the model
   hold none of its start codes or lock lanes on and off, and trained level 12, clock level 6 and code 23 in
   2,200 word clocks, with the lanes that locked inverted on the model read through their polarity bits. On
   the transistors the victim locked inverted as well: 63 errors in 128 bits, every one of the 68 own lobes
   finding the latch on its side already, a window of 103.59 ps (the model's 118.96 ps, 14.83% over),
   1.0981 pJ/bit, ``track_margin_ps`` -55.37 and ``centre_offset_codes`` +23.15, which a lane with no
   decision of its own can't place. The point took 13.23 CPU minutes (characterisation 3.83 on a busy
   machine, transient 7.77). The same command at 43 um gave what be33707 gave: level 14, clock level 15,
   code 26, 0 errors, a window of 111.40 ps, a fall margin of 18.76 ps and ``centre_offset_codes`` +0.40, in
   14.21 CPU minutes. ``signoff sim signoff/slice.toml model --corner tt`` trained no level at 15 um (levels
   4 to 15 tried, lanes 3 and 7 locking on and off), level 10 at 28 um (1,632 word clocks, level 8 before) and
   level 14 at 43 um.

   No level at 15 um gives the lane a data eye that the data step can take on this comparator at tt. Levels
   4 and 5 hold and do not lock, but the ring leaves them four to five codes between the rise's tail and
   the latch's second decision, and every level from 6 up can lock inverted from rest, on the ring below
   level 11 and on the slow tail of the second lobe above it (-20 to -55 mV for 100 ps at the pins), because
   a lobe that finds the comparator on its side starts no blanking. The levers are in the comparator, a
   blanking started by every first lobe whether or not it trips, or a hysteresis push that arrives before
   the second lobe, and in the driver, a damped edge at low drive words. The rows at 15 um stay missed.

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

Data step on the window-limited eye
   The data step asked for 7 consecutive even codes (13 codes), but ``track`` is the XOR of codes c and
   c + 14, so a phase scan sees only the window-limited eye of 9 to 11 codes, and every training case of
   the logic bench ended in its data step (``failures = 153`` over 150 runs in the CI run of 66afcc6, on
   the model). A level now passes on a run of 4 consecutive even codes, the search starts from codes 0, 8,
   16 and 24, and the odd-code grid is gone. On the committed test tables (``python3 benches/logic.py
   --tables tests/cases/char_tables_tt``, model) the bench gives 23 failed checks over 174 runs, all in the
   trim-margin and 59 um cases, and mission-mode training at 15, 28 and 43 um ends done at levels 3, 7 and
   13 in 1,324, 1,579 and 1,756 word clocks, on codes 0, 0 and 27. On the tables that ``signoff sim
   signoff/slice.toml logic --corner tt`` characterises (model) it gives 6 failed checks over 174 runs, in
   the 59 um case and in two cases at 43 um whose margin check fails at level 15.

Stuck lane never named
   A stuck lane errs on its first word at every code, so every code was left before the other lanes had
   counted 256 bits, and the stuck cases of the logic bench ended with cause no level or time-out (CI run
   of 66afcc6, model). The rule that waited for every other lane to pass first, with its suspect and
   exclusion states, is gone. At a start code a lane whose words show no transition is set aside once two
   words are in, and masked for the rest of the level if the other lanes pass the code. The stuck-low and
   stuck-high cases now end with cause stuck and the lane's index on every seed.

Lane named stuck at the edge of a window
   The first version of that rule masked a quiet lane as soon as another lane of its launch group moved.
   On the model at 15 um (eye cases 4, 5, 7, 10, 18 and 20, 11 of 84 runs of the bench on the test tables)
   level 3 then ended with cause stuck. At code 16, on the edge of group B's window, lanes 3 and 4 heard a
   few lobes and lanes 1 and 6 none, so 1 and 6 were masked, and the other lanes passed a run at codes 20
   to 26. A quiet lane is now masked only when every other lane passes the start code, and every eye case
   passes on every seed. The group condition stays, because at a code where a group's window misses its
   lobes every lane of that group is quiet, and ``tb_slice_logic`` has a case whose groups are deaf at
   different codes.

Centre in the middle of the eye
   The centre step set the code at the middle of the longest passing run, where the fall of ``track`` is
   close, and on an eye open at every code a copy of the logic with four start codes took 661 word clocks
   against the step's limit of 660. The code is now five codes above the lower end of the run,
   or the middle of a run shorter than ten codes, and the limit is 700. The count that ends a measurement
   decides the next code on the same clock, so the wide-eye case of ``tb_slice_logic`` (PRBS31) takes 677
   word clocks.

Logic too large for its flow
   The stock flow's synthesis gave 28,460 cells and 4,049 flip-flops, 3,089 of them with an asynchronous
   reset, because the register block held every shmoo row, each checker had its own word counter, the
   generator's word was registered twice and nearly every register was reset. Training now holds only the
   last row, which you read as it is recorded, one word count serves every lane behind one set of FIFO
   pointers, the generator's word leaves unregistered, and only control state is reset. The same synthesis
   (``make synth`` of the stock flow with ``NUM_CORES=1``, on ``flow/config.mk``) gives 23,002 cells and
   3,077 flip-flops, 1,008 of them with a reset. The reset test still finds no unknown output bit (0 of 220
   in 414 samples).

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

Data step from level 1 starting at level 2
   The case gives the clock lane twice its drive, so that the clock counts right at level 1 and the data
   step starts there. On the tables that ``signoff sim signoff/slice.toml logic --corner tt`` characterised
   (model, hysteresis 15.44 mV) the clock counted right only at level 2 on every seed, as in the CI run of
   66afcc6, so the case did not test what it names. The clock lane now has four times its drive, and the data
   step starts at level 1 and ends done at level 15 on every seed, on those tables and on the test tables.

Data step from level 1 at 43 um, a listed miss
   With the data lanes closed below level 15 at 43 um, level 15 opens codes 22 to 0 on the tables of the
   sign-off run at tt (model), and its margin check at code 25 fails at +2 steps on two seeds of three, so
   the step ends with cause no level (index 1). The trim case with the clock off fails the same way on one
   seed, at levels 14 and 15. The trims moved by two steps take the comparator's hold margin, as in "Trims
   moved by two steps at 43 um, level 15", and the logic can't mend that.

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

Clock comparator preset by its trim
   The model used to set the clock comparator low at the instant its transmitter started, a preset that
   the logic never made. The logic now holds the clock comparator's trim at code 31 for 8 word clocks at
   the end of the Trim step, with every transmitter idle and every window held open, and then restores
   its trimmed code, so the comparator starts low, the state that the clock's rising first lobe trips it
   from. Code 31 raises the trip centre by 43.5 mV less the trimmed code's shift (tt), which moves it past
   the hysteresis unless the trimmed code is above about 26. The model now takes the state from its own
   rest checks. A first version took the rail farther from the trimmed code, so a comparator trimmed above
   code 16 started high, and at tt 15 um the training timed out in its data step, where the run before had
   passed at level 6. Code 31 alone gave the same time-out, since the extra word clocks of the preset move
   the model's noise draws and training at tt is marginal (``signoff sim signoff/slice.toml model
   --corner tt``, model). The logic bench gave 124 failed checks against 123 before.

Data step one code short on the even grid
   At tt the data step timed out at 15 and 28 um and ended with cause no level at 43 um. Every level from
   the first passed codes 18, 20, 22, 24, 26 and 0 and failed codes 2 and 16, at every distance and every
   level, so the passing codes were 17 to 1. That is 13 consecutive codes, the 12-step span that the rule
   asks for, but a span of 13 codes that starts on an odd code holds only six even ones, and the search
   looked at even codes alone. No level could pass, and because the eye did not grow with the level the
   margin check never ran, so its memorised centre never armed and every level paid for a full scan:
   six passing codes at 29 word clocks, three failing codes at 14 and 20 to apply the level, about 240 word
   clocks a level against the plan's 50. The search now takes the odd codes from the same base when the
   even ones give six passes or more and no run of seven, and the centre scan keeps the codes that either
   grid measured. On the same tables (the include file of the run before this change, mission mode at
   28 um, seed 2) 28 um then trained at level 10, code 23, in 2,164 word clocks. ``tb_slice_logic`` gives
   every lane codes 17 to 1 and checks that training ends at the level that opens them, centred on code 23.
   With the odd grid switched off it ends one level higher.

First lobe heard while its track is low
   The model compared a lobe's first trip with the trip points whether or not the comparator listened,
   and only its second lobe and the blanking were held against ``track``. A first lobe that arrives while
   the input pair is steered off is never heard, and the lane deck shows it (every data lobe in the deaf
   half made 51 errors in 128 bits). The model therefore passed codes whose own-group lobe fell outside
   the window, and only the blanking that a fall of ``track`` extends to the next rise cut the eye on one
   side. Every lobe is now held against its own ``track``, and the rest checks are not. At tt the eye on
   the model then runs from code 22 to code 0 (four even codes) at every distance and level: at code 20
   group B's ``track`` falls 0.3 ps after the start of its lobe, and at code 2 group A's ``track`` rises
   4.0 ps before the start of its lobe, with 2 ps rms on the clock comparator's edge. ``model.link``
   gives the same late edge (D1's fall 5.7 ps before the lobe's peak at code 20, 28 um, level 10).
   ``tb_slice_model`` sets the code half a UI from the eye centre and checks that no lane matches a byte.
   With the old comparison, lanes 0, 2, 5 and 7 still matched 28 to 36 bytes of 64 there.

Eye set by the windows at every corner
   With both changes the model eye is set by the two windows and not by the level. At tt the listening
   half of group A is 52 to 63 ps and group B's 50 to 71 ps, depending on the code, and at code 24 both
   are centred on their lobes with about 30 ps either side. The interpolator steps 6.5 to 8.7 ps between
   codes 21 and 25 at tt, so those 60 ps hold about nine codes, and the 12-step span of the rule (54 ps at
   the mean step of 4.46 ps, 64 ps where this eye sits) does not fit inside them once 3 sigma of edge
   jitter (6 ps) is kept at each side. Every level at 15 and 28 um costs 178 word clocks (four passing
   codes, three failing) and the data step times out, or the top levels fail on their own second lobe and
   the step ends with cause no level. At ff the eye is codes 0 to 8 (five even codes). Group A's lobe
   leaves its window above code 8 and group B's below code 26, and group A's listening half narrows to
   41 ps at code 8. The windows need to be wider against the lobes, or the interpolator finer where the eye
   sits, before the data step can pass. The logic and the model can't mend that.

   ``signoff sim signoff/slice.toml model --corner C``, model, before (tree as it was) and after both
   changes:

   ====== ============================================ ============================================
   Corner Before (15 / 28 / 43 / 59 um)                After (15 / 28 / 43 / 59 um)
   ====== ============================================ ============================================
   tt     time-out, time-out, no level, no level       time-out, no level, no level, no level
   ss     time-out, no level, no level, no clock       time-out, no level, no level, no clock
   ff     levels 2, 5, 11, 15 in 1,455 to 2,240 clocks time-out, time-out, no level, no level
   ====== ============================================ ============================================

   ``ber_43um`` was 0.0495 at ff before and is 1 at every corner after. ``signoff sim signoff/slice.toml
   logic --corner tt`` gives 153 failed checks against 124 before, because every case that trains now
   fails in the data step.

Trims moved by two steps at 43 um, level 15
   With the odd grid alone (first lobe not yet held against ``track``), 43 um reached the margin check at
   level 15, code 23, and failed it at +2 steps on lane 3 (offset +25.0 mV, trim 8, 10 while shifted)
   with four errors. The model counted five second-lobe trips on that lane in the check, each 0.3 to
   1.1 mV past the down trip point (-15.44 mV about the trip centre) with the noise drawn. Its own second
   lobe leaves 5.4 mV in the front end 117 ps after the lobe starts, and the shift takes 5.8 mV of the
   hysteresis. This is the comparator's hold margin with the trims moved by two steps (1.94 sigma_n on
   the worst seed of the offset bench against the rule's 4.5), and nothing in the check was changed.

Second lobe of the top levels smaller in the model than measured
   The model's second lobe is an exponential of the first lobe's area with the table's second-lobe ratio.
   Through the same fitted pole, the doublet that the driver run measured at 43 um leaves 8.8 mV at 115 ps
   after the lobe starts at level 15 against the model's 5.4 mV at 116 ps, and 5.3 mV against 3.9 mV at
   level 14 (at 15 um, level 15: 46.9 against 28.6 mV). At levels 10 and 12 the measured doublet leaves
   less than the model (1.2 against 2.0 mV and 2.1 against 2.8 mV after the 53 ps of blanking). The model
   is therefore optimistic at the top levels, where the hold fails first. It is unchanged, because the
   committed test tables of the table writer carry no doublets.

Eye cases judged by the sampler alone
   The eye cases of the logic bench took as the best code the one farthest from every lane's data edges,
   which ignores the windows. With the eye bounded by the windows, the logic centred code 23 at a shift of
   0 ps, 40.1 ps from a data edge, against the bench's code 27 at 57.6 ps, where group A's lobe comes only
   13 ps after its ``track`` rises. The bench now also measures the phase of each group's launches against
   the clock comparator's edge and takes the smaller of the sampling margin and the lobe's distance inside
   its listening half, negative outside it.

Eye cases judged on a drawn window
   The window of the previous entry, drawn from the lobes' phase and the tables of the clock path, still
   left out the model's decision timing (a decision lost past the hand-over after the fall of ``track``,
   a lobe clipped by a late rise) and the centre rule, which sets the code five codes above the lower end
   of a run of ten or more. ``signoff sim signoff/slice.toml logic --corner tt`` (model) gave 27 failed
   checks, 22 of them in eye cases on eye_0, 1, 2, 13 to 16 and 27. At eye_0 the logic trained code 0
   against the window's code 25, where the model passes codes 23 to 4 and the rule gives code 0. The moved
   eyes are now judged on a scan of every code over the bus after training, at the trained level and trims,
   with the trained code within one code of the rule applied to the codes that pass on every lane and
   clean PRBS at the trained code.

   The first scan counted 32 words in a fixed 34 word clocks after each clear. Run on the binary of the
   bench with the tables of that sign-off run (model), 10 runs read only 27 to 31 words at a code where the
   words pause after the code change (codes 9 and 10 at eye_2, 1 and 2 at eye_10, 24 at eye_15, 18 and 19
   at eye_23), for 24 failed checks in 177 runs. The second polled the count for up to 20 more word clocks
   and gave 5 failed checks, none in an eye case, but the 177 runs took 91 CPU seconds against 61 for the
   bench before the change, run the same way on the same tables. The scan now reads every lane's errors 8
   word clocks after the clear, one register a clock, and leaves a code that shows an error there, as the
   centre step does. The runs then took 75 CPU seconds against 54 on a more loaded machine, and
   ``signoff sim signoff/slice.toml logic --corner tt`` (model) gives 5 failed checks in 177 runs, none in
   an eye case, in 293 CPU seconds (characterisation 132, build 83, cases 77) against 263 before the change
   (130, 77, 58). The trained code equals the rule on the scan in 55 of the 84 moved-eye runs and is one code
   from it in 29, where an edge code passed the training's 256 bits and failed the scan's 512. The scanned
   runs are 7 to 11 codes and the training's centre rows 7 to 12.

   Copies of the logic with a wrong centre step were run once on the same binary and tables. With the
   code at the middle of every run the bench gave 8 failed checks, the 3 new ones all in the sixteen-code
   eye (code 4 against 1), since the middle of 7 to 11 codes lies within a code of the rule. With five
   codes above the lower end but no wrap it gave 29, 24 new, in eye_0 and eye_23 to eye_27 (codes 28 to
   31, or code 0 against 4) and in the quarter and sixteen-code eyes, whose framing failed at a code above
   27.

Real-number model
-----------------

The eyes below are phase scans of the model in Icarus at 43 um, data level 15 and the clock level that
the training left at each corner (15, 15 and 12 at tt, ss and ff), 48 bytes a code on every lane with
PRBS7 and no offsets, run by hand outside the project on the tables of one characterisation at each
corner. They list the codes at which D2, the lane's victim, matched every byte.

Decisions timed at the output's crossing
   The model timed every output change of a first lobe from the delay-against-overdrive table of its
   step runs, from the input's crossing of the trip point to the output's crossing, and put that crossing
   at the lobe's start, so the clock comparator's edge, and with it ``track``, sat about 6 ps late against
   the lobes at ss. The decision time it kept (the earliest fall of the window that still kept a 15 ps lobe
   at 5 mV over the sensitivity) only counted decisions against the fall, and a first lobe was heard in
   full whenever its ``track`` was high at its start. The model passed codes 8 to 17 at ss, where the
   transistors pass 9 to 20. The characterisation now times lobes of the top level's width at 43 um
   (26.45 ps at ss) in the clocked window with the samplers on the output, at six overdrives over the
   sensitivity that the model reads at that width, from the lobe's peak at the pins to the latch's
   regeneration to half its settled swing and to the output's crossing, both ways (``lobe_delay``). At ss
   the later decision comes 2.3 ps after the peak at 5 mV and 1.3 ps at 24 mV, and the later output 15.6
   and 15.3 ps after it. The model takes both outputs, the clock's and the data's, from that table, and a late rise
   of ``track`` clips the lobe, whose part after the rise needs the sensitivity at its own width.

First attempt: a decision lost at its regenerated moment
   With each decision lost when it regenerates after its fall of ``track``, the model passed codes 12 to
   20 at ss, 22 to 1 at tt and 6 to 18 at ff (before the change 8 to 17, 19 to 1 and 24 to 7). The
   upper ends moved up with the clipped lobe and the earlier clock edge. The lower ends came two codes above
   the transistors' at ss and tt, since the transistors finish decisions that regenerate up to 8 ps after
   a half-supply fall of ``track``.

Lobes aligned on their starts
   The model started every first lobe at its launch, so a lobe peaked half its width later. The driver
   runs of the characterisation put the peaks of levels 8 to 15 within 2 ps of each other after their data
   edge at 43 um while the widths run from 11.5 to 32.8 ps (ff), so at ff the clock's level 12 lobe peaked
   8.7 ps ahead of the data's level 15 lobe in the model, and on transistors the fall of ``track`` came
   8 to 9 ps later against the lobe's peak than the model put it at ff codes 4 and 8 (at ss and tt, where
   both lanes run at level 15, 1 to 3 ps). Every first lobe is now aligned on its peak, the widest starting
   at the launch, and the link model places the clock comparator's edges from the lane's own peak. ff then
   passed codes 3 to 12, ss and tt as before.

Decision finished after the fall of track
   The fall of ``track`` on the lane is slow (23.3 ps from half supply to a tenth at ss, 18.8 at tt and
   16.8 at ff, in the clock path run of the characterisation), and the input pair listens through it. The
   characterisation now also runs a lobe of the 10 mV timing row at the corner with its window falling
   linearly over 2.5 times that tail, 0 to 24 ps ahead of its regenerated decision, and takes as the
   hand-over (``handover_ps``) the longest lead after which the lobe still trips and holds: 11.6 ps at ss,
   10.9 at tt and 11.1 at ff. With the bench's usual 15 ps edges it was about 5 ps at ss. The model loses
   a decision only when it regenerates more than the hand-over after its fall of ``track``, and the link
   model counts a decision after ``track`` from the fall margin plus the hand-over. The model then passes
   codes 10 to 20 at ss, 20 to 1 at tt and 26 to 12 at ff, against 9 to 20 and 20 to 2 on transistors and
   about 13 at ff as the upper bound set by the rise. At tt it also passes code 5 alone in the clipped
   region, where a clipped lobe's late output meets the sampler. ``tb_slice_model`` times a lobe's decision
   8 ps before the fall, 8 ps inside the hand-over and 8 ps past it, and clips a lobe to 5 ps with a late
   rise.

Cost of the characterisation
   The timing and hand-over runs replace the decision run. Run side by side at ss, the characterisation of
   the tree before the change took 2.11 CPU minutes (comparator 0.61) and the present one 2.21 (comparator
   0.65); at tt and ff the present one took 2.32 and 2.36.

Lobe table taken from a doublet that does not ring
   At 15 um and tt the logic trained level 3 with clock level 5 and code 0 on the model, and the lane on
   those codes made 64 errors in 128 bits with 54 of its 68 own lobes undecided (``signoff sim
   signoff/slice.toml lane`` at 15 um on be33707, schematic). Every timing the model took for a first lobe came
   from the bench's raised-cosine doublet, whose second lobe carries the first lobe's area back over 65 ps
   (0.16 of its height at 10 ps). Below level 11 at 15 um the driver's own doublet is the receive coil ringing
   instead: the second lobe is 0.93 of the first at level 3 and 0.82 at level 5, about 10 ps after it, and a
   third follows at half. The latch follows that ring. In the lane every clock lobe at level 5 crossed the
   clock comparator's output three times, the first 10.4 ps and the last 32.7 ps after the lobe's peak (median
   over 136 lobes), while the model put its one edge 8.5 ps after the peak. ``track`` followed the last
   crossing (its rise came 91.1 ps after it, against 91.7 ps in the clock-path table at code 0), so it rose
   3.6 ps ahead of the data lobes' peaks (median) where the model put it about 25 ps ahead, and the data lobes
   were clipped by the rise. At level 3 the doublet does not hold at all: run on the comparator's window deck
   with the driver's own induced voltage, the latch decides and turns back for good at 91 to 111 mV at the
   pins, which is why the lane also failed level 3 at codes 12, 18 and 24 (48, 64 and 64 errors), where
   ``track`` was well placed.

Own doublets in the characterisation
   The characterisation now runs the comparator on the voltage that the driver's own coil current induces
   (M times di/dt of each driver run) at every level and distance whose first lobe reaches the sensitivity
   at its width and whose second lobe is at least 0.3 of it or reaches the sensitivity at 30 ps. Each case
   runs rising and falling at 0.85 of its own voltage and then falling again at its own, where its first
   lobe finds the comparator on its side already, and a case that does not hold at 0.85 runs again at its
   own voltage. The comparator table's ``doublet`` rows give the share from which the doublet holds (the
   geometric mean of the two shares where it holds at one and not the other), whether the latch turns back
   on a later lobe (rings), whether a later lobe trips it from rest (locks), and the output's last crossing
   and the latch's last regeneration to the lobe's side. The clock-path run also gives the rise of
   ``track`` from half supply to nine tenths (21.4 ps at tt). The include file carries both, and the model
   applies four rules to a level at a distance that rings or locks:

   - a ringing doublet below its own threshold leaves the state,
   - its output and decision come at the settled times (output 31 to 34 ps after the peak at tt),
   - a data comparator hears it only from the rise of ``track`` plus that tail, because one heard through
     the rise follows its later lobes (transistors at level 5: a rise 26 ps ahead of the peak passes, 17 and
     11 ps ahead fail), and
   - a doublet whose first lobe finds the comparator on its side already flips it on its later lobe, one
     lobe width later, where it locks from rest and that lobe is heard.

   The link model times a ringing level by the same settled times, and the lane's fall margin takes a
   ringing doublet's last regeneration to its side and counts a latch that turns back for good, or that no
   lobe asks for anything, as undecided. The pin peaks of the cases are about 12% below the driver bench's,
   whose coil model differs a little, so every threshold is kept as a share of the driver's own lobe.

   ``python3 -m model.characterise`` at tt (schematic) gives:

   ======  ========  ==========  ===========  ===========  ====================
   Level   Distance  Pins (mV)   Holds from   Rings        Locks from rest
   ======  ========  ==========  ===========  ===========  ====================
   3       15        99.2        no share     yes          no
   4       15        126.6       0.92         yes          no
   5       15        145.8       0.85         yes          no
   6-10    15        169-270     0.85-1.00    yes          yes
   11-15   15        313-509     0.85-1.00    no           yes
   7       28        83.2        no share     yes          no
   8, 9    28        92, 102     0.92, 0.85   yes          no
   10, 11  28        114, 132    0.85         no           no
   ======  ========  ==========  ===========  ===========  ====================

   Levels 12 to 15 at 15 um lock on the slow tail of the second lobe (about 20 to 55 mV for 100 ps), which
   trips the comparator from rest because no trip of its own has started its blanking. At ss no level or
   distance locks, and levels 6 to 10 at 15 um ring. No level at 43 um is run, so the model at 43 um is
   unchanged, and a phase scan of it at ss, level 15 (tables of the same characterisation at ss) passes codes
   10 to 20 on D2 as before.

Model against the transistors at 15 um
   The lane's deck was run outside the bench at fixed codes and levels through ``lane.run``'s own deck,
   stimulus and measurement functions, on the tables, trims (16, 16) and serialiser skew of the be33707 run at
   tt, 128 bits each. The model's eye is a phase scan of D2 on the include file of the table above
   (Icarus, PRBS7, 48 bytes a code). The model before this change passed code 0 at level 3.

   =============  =============================================  ==============================
   Level, clock   Transistors: errors at code                    Model: D2 passes codes
   =============  =============================================  ==============================
   3, 5           0: 64, 12: 48, 18: 64, 24: 64                  none
   4, 6           18: 48, 20: 14, 22: 0, 24: 4                   20 to 23
   5, 6           18: 52, 20: 0, 22: 0, 24: 0, 25: 45, 26: 56    20 to 23
   6, 6           18: 58, 22: 0, 26: 59                          20 to 23
   8, 6           22: 0                                          20 to 23
   11, 6          14: 11, 18: 10, 24: 63, 0: 63                  not run
   12, 6          16: 20, 20: 23, 24: 63, 0: 63                  20 to 26
   =============  =============================================  ==============================

   At levels 4 to 6 the model's eye lies within one code of the transistors' at both ends. Its lower end is
   where the fall of ``track`` cuts the latch before it decides again (falls 6.7 to 15.9 ps after the peak
   lost the level 5 lobes at code 18), and its upper end is the rise's tail. An eye of four or five codes
   holds none of the data step's start codes (0, 8, 16 and 24) and no run of four even codes, so training
   skips these levels on the model as it would on the transistors. At codes 24 and 0 of levels 11 and 12 the
   victim locked inverted (63 errors, every bit inverted), and at codes 14 to 20, where the fall of ``track``
   cuts the second lobe, it made 10 to 23 errors, at code 20 of level 12 with ``track`` rising 4.9 ps before
   the other group's lobe had died. The model misses both at level 12: the scan's checker, like the logic's,
   takes a lane locked inverted as passing, and the model does not carry the other group's slow tail into
   the listening half, so its eye at levels above 11 at 15 um is wider than the transistors'. That is not
   mended.

Cost of the characterisation with the own doublets
   The doublet runs take 31 to 35 CPU seconds at tt, about 8 ns of the window deck without the samplers,
   because lobes of 100 to 500 mV make the comparator switch hard. A breakpoint every picosecond of the source
   cost nothing measurable next to that, and neither did a 2 ps largest step (31.0 against 32.6 CPU seconds,
   every figure within 0.2 ps). The characterisation at tt took 3.04 to 3.19 CPU minutes on a machine busy on
   7 to 8 of its 8 cores (driver 0.45, clock 1.11, comparator 1.45, aperture 0.17), where the same parts took
   0.39, 0.98, 0.67 and 0.13 on a quieter machine, so it is about 2.8 CPU minutes a corner, above the 2.2 of
   the tree before.

Trim offset taken for a lobe that locks
   With the comparator with a linear stage ahead of its latch, the doublets of every level at 15 um and of
   levels 5 to 12 at 28 um lock from rest in the characterisation at tt. The model's rule for a doublet
   whose first lobe finds the comparator on its side compared the first lobe's margin against the trip
   centre, so a comparator held far on one side by its trim code counted as locking on a neighbour's few
   millivolts. In the Retrim step every comparator sits at trim code 0 with the clock running, and each
   one flipped low, so the model bench at tt ended every distance below 59 um with cause range at the rail
   check. The later lobe must now pass the trip point itself (its share of the first lobe, taken from the
   driver table, against the trip centre), and the model's smoke testbench checks that a 60 mV doublet of a
   locking level leaves a comparator at trim code 0 where it is. On the same tables the model bench at tt
   then trained 28, 43 and 59 um (levels 4, 11 and 15) and estimated 1.51e-13 at 43 um, and 15 um failed its
   Framing step at level 4 (a run outside the project, on a copy of the new comparator's branch with the
   window driver scaled by 1.5).

Characterisation and build repeated at every point
   Every lane, model and logic point characterised the blocks and compiled the closed-loop bench in
   Verilator for itself, so a whole sign-off run characterised 14 times and compiled 14 times where the
   corners and wire loads give six distinct sets of tables. At tt a model point took 7.53 CPU minutes, of
   which 4.99 were the characterisation, 2.48 the build and 0.05 the training at four distances. The
   points now share both through ``build/cache``. A characterisation is keyed on the corner, the header less
   the point's own parameters (distance, neighbours, rate, jitter), the netlist less its comments, ngspice's
   start-up file, the model and start-up files these load, and every file under ``model``, ``lane``,
   ``spice``, ``tools``, ``benches`` and the built netlists. A build is keyed on Verilator's version and
   flags, the logic, model and testbench sources and the include file less its comments, which name the run
   folder. A second point of the same key waits on the entry's lock and copies the tables or the binary into
   its own folder, and its log names the folder that made them. Run with ``signoff sim`` at tt, the model
   point then took 0.08 CPU minutes with the same figures (levels 4 and 12 at 28 and 43 um, 1.11e-26), and
   the logic bench took the model point's binary and gave the same 95 failed checks. A planted fault in a
   cell or in a source changes the key, so its copy characterises afresh.

Link budget and error-rate model
--------------------------------

Analytic second lobe far shorter than the driver's
   The link model drew each doublet as a triangle and an exponential second lobe whose time constant came
   from the second-lobe ratio, about 27 ps at level 15 and 43 um. The driver runs of the characterisation
   show a second lobe that stands near its depth for 60 to 90 ps (at tt, level 15, 43 um it is -20.9, -24.6,
   -22.1 and -15.9 mV at 45, 60, 75 and 90 ps after the first lobe's peak), so the model put almost nothing of
   the lane's own second lobe into the next listening half. The characterisation now keeps both edges' received
   voltage from 40 ps before to 185 ps after each first lobe's peak, at every level and distance, and the model
   takes the weaker edge for the lane's own lobe and the larger magnitude of the two for every residue.

Listening half lost at the fold of the window
   The budget's sweep of every code stopped with an empty listening half at tt, group B, code 5. The two edges
   of the clock comparator placed the fall of `track` at +62.1 and -59.9 ps about the lobe's peak, because
   each fall was folded into its own half UI on either side of +-62.5 ps, and the latest rise then came after
   the earliest fall. Every edge's fall is now kept in the same UI as the first edge's, which gives +62.1 and
   +65.1 ps there.

Eye centre taken from the sampler alone
   The first budget took the code whose sampling edge lay furthest inside the D2 lane's eye. At tt, level 10,
   43 um that is code 26, while codes 4 to 20 leave group B's lobe outside its window and two codes either side
   of a centre taken on one group can land there (r_own of 56 mV at code 4). The centre is now the middle of the
   longest run of codes at which a lane of each group (D2 and D1) keeps its sampling edge inside the eye and its
   decision before the fall of `track`, as the training centres them.

Residual offset taken from the plan
   The link budget took X as the plan's 8 mV. It now reads the offset bench's worst trimmed residual over its
   points at the corner (the doubled-wire twin included) from a signoff sim folder, and says on each line where
   Xres came from. The offset bench run at tt, ss and ff (``signoff sim signoff/slice.toml offset --corner C``,
   schematic) gave 4.46 and 4.50 mV (tt, nominal and doubled wires), 6.79 and 7.04 mV (ss) and 4.23 and 4.83 mV
   (ff), about 4 to 5 CPU minutes a point.

No level meets either hold rule
   With the doublets, the coil matrix and the window at the centre code, the budget of a characterisation
   run by hand at tt, ss and ff on the cells before the comparator and driver changes (schematic) gives no level that both trips with 7.03 sigma_n and meets
   the mission rule, at any distance or corner. At 43 um the lowest level that trips is 14 (tt), 15 (ss) and
   11 (ff), where the mission rule asks 36.2, 42.1 and 27.1 mV against Vhys of 12.85, 11.43 and 13.77 mV.
   Even level 1 asks 16.3, 22.1 and 16.8 mV, because \|Xres\| + 7.03 sigma_n alone is 14.7, 20.3 and 13.6 mV.
   The residues grow fastest at the top levels: at tt, 43 um, r_own is 0.8 mV at level 12, 9.7 mV at level 14
   and 20.3 mV at level 15 (the own second lobe of -20.9 to -24.9 mV at 45 to 60 ps after its peak still stands
   when ``track`` next rises), and r_other is 4.0, 6.3 and 8.5 mV. At ff the window sits earlier at the top
   levels and r_other reaches 20 to 24 mV from level 13. Both Vhys and the top levels' second lobe must change,
   as the plan says; the budget only shows by how much.

Disturbances summed over patterns that can't occur
   The link model took each disturbance's worst over the listening half on its own, added the magnitudes and
   gave the lane's own last two edges the same harmful sign, although the transitions of one lane alternate.
   It now takes every disturbance at one instant for a data pattern that can occur. The lane's own edges end
   in its present state, so the second lobe of the edge that set the state pushes against it and an older edge
   pushes with it, and at the lobe's peak the earlier edges help the trip. The adjacent lanes and the clock
   are enumerated over every launch of the last two UIs that reaches the instant (the clock switches in every
   UI), each coil through its signed mutual inductance, and the farther lanes enter as the exact distribution
   of their sum on a 0.05 mV lattice. A rest flip is the noise tail at each pattern's worst instant, weighted
   over the patterns. The margins and both hold rules of the budget take the worst pattern from the same
   function, so that the farther lanes count at their worst there.

   The figures below are from the link model on the tables of ``python3 -m model.characterise``, run by hand at
   each corner on the schematic cells as the budget target runs it, at level 15, 43 um and the budget's
   centre code, with the old model's 2.0 mV residual. The worst disturbance at rest is the largest over the
   eight lanes.

   ======  ====  ==========================  ===========================  ===========================
   Corner  Code  Worst disturbance (mV)      Rest-flip share, old rule    Rest-flip share, new rule
   ======  ====  ==========================  ===========================  ===========================
   tt      27    20.1 before, 16.4 after     1                            0.023
   ss      15    12.7 before, 10.8 after     0.19                         6.3e-5
   ff      6     41.6 before, 35.1 after     1                            0.78
   ======  ====  ==========================  ===========================  ===========================

   At ss the worst pattern is D5 at code 13, with s.Vp 5.36, r_own 3.91 and r_other 1.56 mV at the lobe's
   peak, of which 3.15 mV come from the farther lanes (D7 and D2 at their worst sign). With the offset bench's
   6.67 mV residual the mission rule asks 29.3 mV of Vhys there, against 32.2 mV under the old rule, and it
   would ask 26.1 mV with the farther lanes left out. At ff the rule changes little, because the worst instant
   lies 36 ps before the lobe's start, where the lane's own second lobe (r_own 18.0 mV) and the end of the other
   group's first lobes (r_other 15.2 mV at D1) still stand. An estimate of all eight lanes takes 0.1 CPU s at
   43 um and 0.17 CPU s at 15 um.

   The model bench (``signoff sim signoff/slice.toml model --corner C``) still stops training at 43 um, on
   level 15 at code 14 at tt and ff and at code 8 at ss. There the estimate stays 1 at tt and ff, and at ss it
   fell from 1 to 0.81 (rest flips 0.30, decisions after ``track`` 0.45 with the 4 mV bound), because the
   other group's first lobes peak inside the listening half at that code (r_other 24.9 mV on D4). The closed
   loop counted no rest flip in its 11,136 bits at the same point.

Residual below the transistors' own
   The estimate took the model's trimmed residual, 2.0 mV at ss from the nominal cell's trim table, while the
   offset bench's worst seed leaves 6.67 mV. It now takes the larger of the model's own residual and the
   comparator's residual target of 4 mV, which the offset bench holds on its worst seed, and prints both and
   the one it took. At ss, level 15, 43 um and code 15 the rest-flip share rises from 6.3e-5 to 1.5e-3 with the
   bound, at tt (code 27) from 0.023 to 0.11 and at ff (code 6) from 0.78 to 0.98 (link model, same tables).

Flow
----

The figures below are from ``benches/flow.py`` on the stock OpenROAD flow for ASAP7 with the word clock at
2,000 ps. The flow repairs at the slow and fast corners together, with the 5% derate in its constraints. The
first three entries ran on one thread with the receive clock at 500 ps, and the slacks they quote are the
flow's own reports after the clock tree. The later runs are on four threads, and their slacks come from the
script's own timing of the routed design, one corner at a time, on extracted wires.

Error counters through ripple adders
   The first run mapped every adder onto the platform's full-adder and half-adder cells, which chain into
   ripple carries. The path from a lane's word delay through the polarity, the syndrome, the 16-bit popcount
   and the 17-bit error sum to ``errors_o`` took 2,090 ps at the slow corner, and after the clock tree the
   worst setup slack was -148.7 ps, with 112 endpoints failing in ``prbs_check``. Timing repair can't
   shorten a carry chain. ``ADDER_MAP_FILE`` is now empty, so ABC maps the adders. At synthesis (slow
   corner, ideal clocks, no wires) the worst word-clock slack went from -244.6 ps to +540.8 ps, for 4% more
   cells (28,022 against 26,892). After the clock tree the worst setup slack is now +19.8 ps against the
   flow's 20 ps margin.

Run too long for its time limit
   The logic synthesises to 28,022 cells, 4,004 of them flip-flops. 3,044 flip-flops have an asynchronous
   reset, and ASAP7 has no flip-flop with a reset alone, so each becomes ``DFFASRHQNx1`` with its set pin
   tied to one of 3,045 ``TIEHI`` cells. Synthesis through the clock tree takes 9.5 CPU minutes. Global
   routing takes 13.3 minutes, 10 of them in pin access, and the detailed router does pin access again
   (about 13 minutes) before its first pass, which was 60% done after 20 minutes, at 7.2 GB. The bench did
   not finish within its 60 minutes in ``signoff sim`` at tt, so the flow rows have no figure yet. A run
   near 10 CPU minutes needs fewer cells and pins to route, for example synchronous resets, which map to
   ``DFFHQNx1`` with no tie cell.

Small floorplan fault not yet shown to fail
   The planted fault sizes the core for 80% utilization instead of 40%. Placement fits at 82% to 85% after
   repair, and global routing ends with no overflow (18.9% of the tracks used, 46.8% on M2), so only the
   detailed router can catch it. Its first pass took 38.7 CPU minutes and left 8,615 violations, most of
   them on M2 and M3 (end-of-line keep-out, rechecks, shorts and spacing). Whether the later passes clear
   them was not run to the end.

Recovery miss with the receive clock at twice its rate
   The first run on four threads, with the logic resized as in the Logic section and the receive clock still
   at 500 ps, routed with no violation but missed setup at the slow corner by 0.37 ps. The path is the
   recovery check of the FIFO write pointer's reset against the receive reset synchroniser, which a
   500 ps period leaves no room for. Hold was 32.5 ps at the slow corner, and the fast corner had 240.8 ps of
   setup and 23.8 ps of hold slack. The run took 2,269 s and 92.7 CPU minutes on a machine shared with five to
   nine other jobs: synthesis 63 s, floorplan 48 s, placement 216 s, clock tree 145 s and routing 1,769 s.
   Global routing took 480 s, 312 of them in timing repair of 495 failing receive-clock endpoints, and the
   detailed router took 1,279 s and 58 CPU minutes in four passes that left 5,770, 493, 294 and 0
   violations. 500 ps is the byte period at the 16 Gb/s stretch rate, while the forwarded clock gives the
   logic a 1 GHz byte clock at 8 Gb/s. The receive clock is now constrained at 1,000 ps, and the crossing
   bound between the clocks stays at 500 ps.

Run detector and gearbox enables
   Each of the sixteen run windows of a checker was a 31- or 32-input gate of its own, so the checkers'
   run logic grew with the window count times its width. The windows of one width now share OR chains run
   up and down each block of that width, so that every window is the end of one block joined to the start
   of the next. The gearbox takes its first byte on every receive clock and reads the FIFO on every word
   clock, because only the byte taken before a write and only a word behind ``raw_valid_q`` are used, which
   removes the enables of 64 and 128 flip-flops. Synthesis gives 22,953 cells against 23,002, with the same
   3,077 flip-flops (1,008 with a reset). The unit testbenches pass and the reset test still finds no
   unknown output bit (0 of 220). On the tables that ``signoff sim signoff/slice.toml logic --corner tt``
   characterised, the logic bench gives the same result on each of its 177 runs with and without the change
   (81 failed checks, calibration failure flagged), and so it does on the committed test tables
   (``benches/logic.py --tables tests/cases/char_tables_tt``, the same 81 failed checks).

Routed on four threads
   The run that is now committed took 1,487 s and 79.3 CPU minutes on four threads, on a machine shared with
   other jobs (load of about six to eight on eight cores): synthesis 55 s, floorplan 35 s, placement 141 s,
   clock tree 47 s and routing 1,182 s. Global routing took 161 s, 102 of them in pin access, and needed no
   timing repair. The detailed router did its own pin access in 110 s (7.3 CPU minutes) and then four
   passes of 5.5, 5.7, 2.7 and 0.9 minutes (20.9, 21.6, 9.9 and 3.0 CPU minutes) that left 6,043, 475, 252
   and 0 violations, most of the first pass's on M2 as end-of-line keep-out. Timing both corners took
   27 s. The routed design has 23,365 cells without taps, fill and decap, 3,077 of them flip-flops. Setup
   slack is 244.7 ps at the slow corner and 379.5 ps at the fast one, and hold slack 24.6 and 17.9 ps.
   Over generic gates (Yosys' coarse synthesis and ABC without the kit's cells), the logic's 16,911 gates
   are 5,710 in ``train``, 4,424 in the eight checkers, 2,494 in ``offset_trim``, 1,399 in ``regs``, 1,376
   in the eight generators, 1,027 in ``rx_gearbox`` and 480 in the top. The detailed router's first two
   passes are more than half of the route step, and the aim of about 20 minutes is missed by about five.
   The flow's antenna repair is skipped, because ASAP7 has no diode cell and the repair could only rerun
   the routers, and ``check_antennas`` still reports on the routed design. The detailed router then
   stopped after seven passes (``DETAILED_ROUTE_END_ITERATION = 6``), and the working floorplan was clean
   after four. This run was made with the limit at 8, which it never reached, so the lower limit left its
   result as it was.

Small floorplan at 80% routes clean
   With the resized logic, the planted fault's core at 80% utilization and a density of 0.90 no longer
   fails. Placement reaches 83% after repair, global routing ends with no overflow (18.8% of the tracks
   used, 46.3% on M2), and the detailed router's five passes leave 6,503, 700, 504, 8 and 0 violations. The
   run took 1,785 s and 95.5 CPU minutes on four threads (routing 1,426 s, of which 1,027 s in the detailed
   router), with setup slack of 243.6 and 380.4 ps and hold slack of 28.2 and 20.5 ps at the slow and fast
   corners. The upper layers are nearly unused, so only pin access on M2 and M3 limits a smaller core.
   A core for 93% utilization with a density of 0.97 can't be placed at all. The global placer stops with
   GPL-0301, because it counts 3,513 um2 of movable cells in a core of 3,295 um2 (107.2%), and the bench
   then fails with no routing figure.

Small floorplan fault at 85%
   The fault now sizes the core for 85% utilization with a density of 0.99, so that the global placer
   counts 94.7% of the core as cells. Global routing still ends with no overflow (22.7% of the tracks used,
   52.7% on M2), and the detailed router's seven passes leave 7,993, 962, 685, 15, 5, 3 and 2 violations,
   so ``route_violations`` is 2. The run took 2,185 s and 119.3 CPU minutes on four threads: synthesis 65 s,
   floorplan 44 s, placement 176 s, clock tree 57 s and routing 1,809 s (global routing 256 s, 205 of them
   in pin access, and the detailed router 1,541 s). Its slacks are 214.9 and 367.7 ps of setup and 33.5 and
   23.3 ps of hold at the slow and fast corners. The fault is caught by a small count, because the last
   passes clear a few violations each, and a router that clears two more in seven passes would hide it.

Small floorplan fault in the sign-off run
   For a shorter sign-off run the fault was once the core for 93% utilization with a density of 0.97, which
   global placement can't fit: the flow stops with GPL-0301 and writes no routed design. The CI run of
   commit b13e4f7 then failed its ``faults`` check: the sign-off command counts a bench that exits with an
   error as no catch, since the row has no figure, so the fault has to give a routing figure that fails.
   The fault in ``tests/faults/floorplan_small.patch`` is the 85% core with a density of 0.99 again. A run
   of the flow bench on it (commit b13e4f7 with the patch, four threads, beside one other flow run) gave the
   same seven counts as the run above, 7,993, 962, 685, 15, 5, 3 and 2 violations, so ``route_violations``
   is 2, with the same slacks, in 2,002 s and 103.8 CPU minutes (route step 1,707 s). The catch rests on
   those 2 violations. A core for 87% with a density of 0.99, run beside it, routed clean in the same seven
   passes (8,217, 893, 804, 41, 7, 7 and 0, setup slack 171.1 and 348.4 ps, hold slack 30.6 and 26.3 ps,
   2,092 s), so the router's last count does not grow steadily as the core shrinks: the routing row catches
   a core that is too small for the detailed router's seven passes, not every core smaller than the working
   one. The fault reruns the flow after the sign-off's rows and adds about 35 minutes to a whole run.
   The 93% core stays in the configuration as the fault ``floorplan_unplaceable``, with
   ``tests/faults/floorplan_unplaceable.patch``, and is listed as not caught.

Flow at its time-out on a slower host
   Two whole runs of commit 124c577 ran on a host that took about 1.7 times the CPU minutes for the same
   work. In ``spec`` the flow's four threads shared the 8 cores with seven one-core benches, and the
   detailed router's first two passes took 33 and 35 CPU minutes (12.4 and 10.3 minutes) against 20.9 and
   21.6 before, with the same 6,043 and 475 violations. The flow bench took 2,936 s in one run, within its
   50 minutes, and passed them in the other. The ``floorplan_small`` fault's flow passed them after three
   of its seven router passes, so the fault was not caught. The cause is the route step's wall time, which
   leaves about a factor of two to the time-out (1,487 s against 3,000 s in the run under Routed on four threads). The fix is a shorter route step
   (fewer pins on M2 and M3, or a fault that reuses the placed design), not a longer time-out, because the
   whole run was already over 120 minutes on that host.

   Three changes were run through the detailed router's first passes on the same slower host, in five runs
   two at a time, each on four threads: cell padding of two sites in global and one in detailed placement, global
   routing with M2 and M3 derated by 0.5 and 0.5 or 0.7 and 0.6 instead of 0.25, and the core for 30% and
   25% utilization at densities of 0.45 and 0.35. The first pass left 5,080, 5,071, 4,578, 5,208 and 5,153
   violations in 28 to 37 CPU minutes (8.3 to 9.5 minutes), against 6,043 in 33 CPU minutes, and the
   derated layers took global routing from 80 s to 303 s. None shortens the route step enough to matter,
   so the floorplan stays as it is. With the padding, the planted 85% core can no longer be placed (141%
   of the core in padded cells). The flow's own work is bounded by its count of router passes, so the
   bench's time-out only has to cover the host, and it is now 60 minutes.

   In the whole run of commit 207bd40 on that host the flow bench took 2,934 s in ``spec``, and the
   ``floorplan_small`` fault's flow ran alone on four threads: synthesis through the clock tree 8.6
   minutes, global routing 501 s, the detailed router's pin access 6.5 minutes and passes of 12.6, 12.1
   and 9.8 minutes that left 7,993, 962 and 685 violations. The sign-off command gives a fault's own run
   60 minutes whatever the bench's time-out, and stopped it in the fourth pass, so that fault was not
   caught and the run took 7,464 s. On that host the fault needs a shorter route step, which is not made
   yet.

Pin access once and four router passes
   The flow found the pins' access points twice, once in the global route step and again at the start of
   the detailed router. With ``-no_pin_access`` the detailed router takes the points that global routing
   stored. Run from the global route of the working floorplan (commit c97ca59), its first pass left the
   same 6,043 violations as with its own pin access, which had taken 118 s and 7.9 CPU minutes. The
   detailed router now also stops after four passes (``-droute_end_iter 3``) instead of seven, since the
   working floorplan is clean after four. The planted 85% core then ends with 15 violations instead of 2.
   Its run with both changes (commit c97ca59 with ``tests/faults/floorplan_small.patch``, four threads,
   beside a second flow run for its first 24 minutes) left 7,993, 962, 685 and 15 violations in passes of
   6.4, 7.6, 5.3 and 3.2 minutes, with the same slacks as before. It took 2,066 s and 111.2 CPU minutes,
   260 s of them in global routing (203 s in pin access) and 1,361 s in the detailed router.

   Two other changes were run and not kept. The area script of ABC gave 23,835 cells against 22,953. A
   core for 30% utilization at a density of 0.35 left 4,878 and 380 violations after two passes, against
   6,043 and 475, so it was not clean after two passes either, and the router's limit stays at four. The two changes save the detailed router's pin access (6.5 minutes of the planted
   core's run on the slower host in the whole run of 207bd40) and its last three passes, while its first
   three passes there took 34.5 minutes, so that run is still close to the sign-off command's 60 minutes
   for a fault's run on that host.

   The whole run of commit f3d7df4 (a clean clone, an empty HOME, 8 cores, no other job, on a host that was
   not timed against the slower one) ended ``SIGNOFF OPEN`` after 5,285 s. The flow bench took 2,295 s and
   92.7 CPU minutes in ``spec``, with the same four counts and slacks as before, and was the last job of
   that check, which took 2,865 s. The ``floorplan_small`` fault's flow took 2,128 s and 114.2 CPU minutes
   and left 15 violations, so the fault was caught. No whole run of it was made on the slower host.

Review plots
------------

Training trace from the bench
   The mission-mode training logs held only the final codes, so no trace or shmoo could be drawn from a
   sign-off run. The closed-loop bench now prints a trace line whenever the step, the data level, the clock
   level or the phase code changes, and a verdict line at the end of every code measured (level, code, trim
   shift of 0, +2 or -2, pass or fail). It reads the logic on the falling edge of the word clock, after the
   registers and the bench's own word-clock count have settled, and it prints in mission mode only. The
   verdict is taken when ``u_train.state_q`` leaves ``CodeMeasure`` by name, so a state added to the enum does
   not move it. Rebuilt in Verilator on the include files of the CI run of 059ceed and trained with the model
   bench's offsets and seeds at 15, 28, 43 and 59 um, every figure of every log at tt, ss and ff matched that
   run's own logs. The Verilator build took about 2 CPU minutes a corner, and Icarus compiled the bench and
   ran one traced training at 43 um.

Bathtub flat at 1 at tt and ss
   The first bathtub drew only the worst lane's estimate, which is 1 at every code at tt and ss, because the
   rest margin is negative at every code (-12.0 mV at tt and -19.9 mV at ss for the worst lane at the code
   where training stopped, model on the tables of the CI run of 059ceed). The plot now also draws the largest
   sampling share and the largest share of decisions after the fall of ``track`` over the lanes, which give
   the timing walls. At tt the track share, not the sampler, closes the window first. It is above 1e-12
   from code 7 up to code 23 and 0.5 from code 7 to code 18, while the transistor lane's 110.1 ps window spans codes
   16.1 to 38.9 about its eye centre at 25.74.

Plot size
   Plots saved straight from matplotlib at 800 x 500 pixels were 75 to 98 kB. They are now saved with a
   palette of 64 colours, which gives 10 to 31 kB with no visible change.

Eye folded on one phase
   The first eye plot folded the whole run on the phase of the first sampler clock edge, which smears the eye
   when the forwarded clock drifts or skips an edge, as it does at ss. Each trace is now taken over one UI on
   either side of its own clock edge, and only edges with a full UI on both sides are kept.
