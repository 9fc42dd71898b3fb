Training logic
==============

The logic of the receiving die trims the nine comparators, finds the clock level, trims the data
comparators again with the clock running, finds the lowest data level that passes with margin and the
interpolator code at the centre of the eye, and aligns the words of the eight lanes. It runs on the
500 MHz word clock of the die's own reference (``clk_i``), with 16 bits a lane a word clock. It is
synthesisable SystemVerilog in ``rtl/``, one module a file, and ``slice_logic`` is its top. It reaches
the transmitting die over the package sideband, which applies ``tx_word_o``, ``tx_level_o``,
``clk_level_o`` and ``tx_idle_o`` 16 word clocks later.

============  =================================================================================
Module        Function
============  =================================================================================
slice_pkg     register addresses, step and cause codes, and the time-out of every step
prbs_gen      PRBS7 (x^7 + x^6 + 1) or PRBS31 (x^31 + x^28 + 1), 16 bits a clock, a seed per lane
prbs_check    self-synchronising checker with an error count and inverted-pattern detection
tx_gearbox    16-bit word to four 4-bit nibbles on the 2 GHz clock, bit 15 first
rx_gearbox    bytes of every lane on the 1 GHz ``rx_clk_i`` to words, bit-slip 0 to 15 and word delay 0 to 3 a
              lane, one four-entry FIFO with Gray pointers for all lanes
level_decode  level 0 to 15 to the 6-bit drive word
regs          register block on the bus
offset_trim   both trip codes of every comparator, or of the data comparators alone, trim set to their midpoint
train         the training sequence, its time-outs and the shmoo record
sync_2ff      two-flop synchroniser
slice_logic   top of the receiving die
============  =================================================================================

``tx_gearbox`` and ``level_decode`` belong to the transmitting die, which the testbenches model. Every file
uses ``timescale 1ps/1fs``.

Ports
-----

==============  ====  =======  ===================================================================
Port            Dir   Width    Meaning
==============  ====  =======  ===================================================================
clk_i           in    1        500 MHz word clock
rst_ni          in    1        asynchronous active-low reset
bus_we_i        in    1        register write strobe
bus_re_i        in    1        register read strobe
bus_addr_i      in    6        register address
bus_wdata_i     in    16       write data
bus_rdata_o     out   16       read data, valid the clock after ``bus_re_i``
tx_word_o       out   8 x 16   word each data lane sends, bit 15 first
tx_level_o      out   4        data level, 0 is off, so every data transmitter is idle
clk_level_o     out   4        clock lane level, 0 is off
tx_idle_o       out   1        every transmitter idle, the clock transmitter's too
track_hold_o    out   1        holds every track window and the clock comparator's window high
trim_o          out   9 x 5    comparator trims, index 8 the clock comparator, code 16 is zero
pi_code_o       out   5        interpolator code c, decoded to the clock block's pins as the
                               Datasheet's Pins table gives
cmp_i           in    9        comparator outputs, asynchronous
rx_clk_i        in    1        1 GHz divided forwarded clock
rx_byte_i       in    8 x 8    demultiplexer bytes on ``rx_clk_i``, bit 0 received first
status_o        out   16       same as the ``status`` register
==============  ====  =======  ===================================================================

Data lane n sits at coil position n below 4 and n + 1 above, so lanes 0, 2, 5 and 7 launch on group A
phases and lanes 1, 3, 4 and 6 on group B phases.

Registers
---------

Every register is 16 bits wide. Unused bits read 0 and writes to read-only registers are ignored. While
training runs, it owns the registers marked trained, and bus writes to them are ignored.

=======  ===========  ======  ==================================================================  =======
Address  Name         Access  Fields                                                              Reset
=======  ===========  ======  ==================================================================  =======
0x00     ctrl         rw      [0] start (pulse), [1] prbs31, [2] tx_idle, [3] track_hold,         0x000c
                              [4] polarity override, [5] clear counts (pulse)
0x01     tx_level     rw      [3:0] data level, trained                                           0
0x02     clk_level    rw      [3:0] clock level, trained                                          0
0x03     pi_code      rw      [4:0] interpolator code, trained                                    0
0x04     trim_clk     rw      [4:0] clock comparator trim, trained                                16
0x05     status       ro      [15] done, [14] fail, [13:11] step, [10:8] cause, [7:4] index       0
0x06     clocks       ro      word clocks used by the last training                               0
0x07     shmoo_count  ro      [4:0] shmoo rows recorded since the start, [15] the last row is     0
                              the centre scan
0x08+n   trim_data n  rw      [4:0] trim of data comparator n, trained                            16
0x10+n   slip n       rw      [3:0] bit-slip, [5:4] word delay, [8] polarity, trained             0
0x18     shmoo_low    ro      codes 0 to 15 of the last row, and holds the rest of the row        0
0x19     shmoo_high   ro      [11:0] codes 16 to 27 and [15:12] level of the row held by the      0
                              last read of ``shmoo_low``
0x1a     shmoo_tried  ro      bit L set for every level L that the data step tried                0
0x20+n   errors n     ro      bit errors of lane n since the last clear, saturating               0
0x28+n   words n      ro      words checked since the last clear, saturating, the same count on   0
                              every lane
=======  ===========  ======  ==================================================================  =======

The ``tx_idle`` and ``track_hold`` bits of ``ctrl`` also follow training while it runs, so after a
successful training they read 0 and the link stays up. With polarity override set, training keeps the
polarity bits that you wrote to ``slip n``. Otherwise it sets them itself.

Training records a shmoo row, with bit c set for each code c that passed on every lane, each time the
data step leaves a level and once more when the centre step ends. A data row holds the even codes that the
level's search passed at nominal trims, and a code that it did not measure reads 0. The chosen level
therefore has two rows, its data row and then the full row of the centre scan. Only the last row is held,
so you read the rows as training records them. Poll ``shmoo_count`` until it changes, then read
``shmoo_low`` and ``shmoo_high``. Reading ``shmoo_low`` holds the rest of the same row for ``shmoo_high``,
so the two halves always belong together. Rows come at least 20 word clocks apart, and the six word
clocks of the three reads keep up with them. A count that moved by more than one since your last read
means that a row was missed. Every shmoo register reads 0 after reset and after a start until the first
row is recorded.

Training sequence
-----------------

You start training by writing 1 to bit 0 of ``ctrl``, with bit 1 selecting PRBS31 for the data step and
every later word. Training runs six steps and sets done or fail in ``status``. Each step has its own
time-out, which is also the step's budget, so the time-outs add up to the worst training time. The middle
column gives the largest count that ``tb_slice_logic`` measured in a passing run.

=============  ==============================================================================  ========  ========
Step (code)    What it does                                                                    Measured  Time-out
=============  ==============================================================================  ========  ========
Trim (1)       Every transmitter idle and ``track_hold`` high. For each comparator it finds         229       240
               the code where the output trips up and the code where it trips down, and
               sets their midpoint. It then holds the clock comparator's trim at code 31
               for 8 word clocks, which presets that comparator low
Clock (2)      Data level 0. Raises the clock level from 1 until ``rx_clk_i`` counts right,         588       720
               then adds two levels, releases ``track_hold`` and counts again
Retrim (3)     Data level 0, the clock running at its level and every window clocked as in          199       240
               mission mode. Trims the eight data comparators again by the same rule, so
               that the offset that switching the input pair adds is nulled too
Data (4)       From two levels below the clock's, raises the data level until every lane         1,210     1,500
               passes 4 consecutive even codes, searched from codes 0, 8, 16 and 24, and
               holds the margin check
Centre (5)     Scans the 28 codes at the chosen level and sets the code five codes above the        677       700
               lower end of the codes that pass on every lane, or at their middle
Framing (6)    Sends framing words, sets each lane's bit-slip and word delay, checks the             87       100
               alignment, and returns to PRBS
Total                                                                                                       3,500
=============  ==============================================================================  ========  ========

The 3,500 word clocks of the time-outs are within the specification's 4,000, and the longest passing
training of ``tb_slice_logic`` took 2,289. A step that runs to its time-out fails with cause time-out and
index 0.

Every change of level or of ``tx_idle`` is followed by 20 word clocks, because the sideband applies it 16
word clocks later. The trim search runs on all nine comparators at once. It reads each comparator through
its own two-flop synchroniser 7 word clocks after each code change, first at code 0, code 31 and code 0
again, then by a 5-step binary search for each trip. The low rail is read twice because a comparator that
starts low can hold there inside its hysteresis, so a trip below code 0 is found only after a visit to
code 31. A trip outside the range, or a midpoint at code 0 or 31, fails the step with cause range and the
lowest failing comparator's index (8 is the clock comparator). The trim step never reports done at a rail
code.

The comparator's noise moves each trip code by about a code, so the search then reads each trip again
from the same rail, first at the code one step short of the trip and then at the trip code itself. A trip
one code early moves that trip half a code early, and no trip at the trip code moves it half a code late.
The trim is the midpoint of the two trips in quarter codes, rounded to the nearest code, and a midpoint
exactly halfway between two codes goes to the even one. A rule that always rounded one way would leave
every such trim half a step off in the same direction, and the margin check would then fail on one shift
only.

The clock step divides ``rx_clk_i`` by eight in its own domain and counts the edges of that signal
through a synchroniser for 21 word clocks. It counts right at 9 to 11 toggles. A clock that never counts
right, or stops once the windows are released, fails the step with cause no clock and index 8. Each
level takes 42 word clocks, so a clock that starts only at level 15 gives the worst count.

The retrim step starts as soon as the clock has counted right with the windows released. The data
transmitters stay idle because the data level is still 0, while ``tx_idle_o`` is low so that the clock
transmitter keeps running. The search, its rail reads and its failure rule are those of the trim step,
applied to comparators 0 to 7 only. A trip not found fails the step with cause range and the data
comparator's index. The clock comparator keeps the trim of the first step, because its own clock toggles
it throughout.

Data step
---------

Every measurement at an interpolator code waits 9 word clocks for the receive path to flush, clears the
checkers, and then counts until every lane has checked at least 16 words (256 bits). With PRBS31 the
flush takes 11 word clocks, because the checker predicts each bit from bits up to two words back. A lane
passes the code with no errors in those words. The code is left on the first error in any lane that is
not masked, without waiting for the rest of the count, so on PRBS7 a failing code costs 11 word clocks and
a passing one 26. At a start code (below) the first error is acted on only once two words are in. A count
that sees no word within 20 word clocks fails the step with cause no words, because the forwarded clock
or the receive path has stopped.

The track windows move with the code, so a phase scan sees only the window-limited eye of 9 to 11 codes.
The search therefore measures only the 14 even codes and asks for a run of 4 consecutive even codes that
pass on every lane, modulo 28 (a span of 6 steps, 27 ps at the nominal step). Any eye of 9 codes holds 4
even codes. The search starts from code 0, then 8, 16 and 24, so that an eye of 9 codes holds a start
code, and so does any eye with 4 even codes. From a start code that passes, it extends the run to higher
even codes and then to lower ones until the run holds 4 codes or meets a failing code on each side. Codes
already measured at the level are not measured again. A level whose four starts give no run is closed.

At the centre of the run, three codes above its lowest even code, every data trim is shifted by +2 steps
and then by -2 steps, and each must give no errors in 256 bits on every lane. The clock comparator's trim
is not shifted, because the clock lane's margin comes from its two extra levels. A level that passes both
checks is the data level. A level that opened the eye but failed the margin check passes that centre to
the next level, which checks the margin there first and searches only if the check passes. The level is
then accepted once its search finds a run. ``tb_slice_logic`` measured these level costs on PRBS7.

=======================================================  ============
Level                                                    Word clocks
=======================================================  ============
closed, all four start codes failing                     69
margin check failing at the previous level's centre      32
eye open, margin check failing                           136
accepted, margin first at the previous centre, run at 0   176
accepted, run from start code 24, margin at its centre   223
=======================================================  ============

The step's limit of 1,500 word clocks holds 14 closed levels and an accepted one (14 x 70 + 260 =
1,240), so a data step that starts at level 1 and passes only at level 15 stays within it (1,210 in
``tb_slice_logic``). On PRBS31 the flush adds two word clocks to every code, and a closed level costs 77.

A stuck lane shows no transition in its words, and it must not hide the other lanes, whose count is left
on the stuck lane's first error. At a start code, once two words are in, a lane whose words show no
transition is set aside for the rest of the count, provided another lane of its launch group (lanes 0, 2,
5 and 7, or 1, 3, 4 and 6) shows one. If every other lane then passes the code, the quiet lane is masked
for the rest of the level, and its errors no longer count. If the other lanes then pass a run, the step
fails with cause stuck and the masked lane's index. Two cases do not mask a lane. At a code where a
group's window misses its lobes, every lane of that group is quiet, which is why a lane needs a moving lane
of its own group. At the edge of a window, some lanes of a group hear a few lobes and others none, which
is why every other lane must pass the code. A lane that toggles but errs is marginal, not stuck. It only
makes the level fail, and the step raises the level. When level 15 fails, the index in ``status`` is the
lowest lane that failed the last measured code or margin check.

A checker that locks to the inverted pattern flips its lane's polarity bit, and the level is searched
again. This handles a face-down die. Each lane flips at most once a level, because the words already in
the receive path still read inverted for a few clocks. A lane that reads inverted again at the same level
fails its codes, so a lane whose pattern keeps inverting ends the level like any failing lane instead of
starting the search again until the step times out. Such a lane costs about 144 word clocks a level.

The data and centre scans assume that a code change reaches the checker within 9 word clocks (the
demultiplexer, one word of packing, the FIFO and its synchroniser, and the slip register). A receive path
with more latency makes codes at the edges of the eye fail, which narrows the runs. You can change the
flush with the ``FlushClocks`` parameter of ``train`` (the PRBS7 flush), at a cost of one word clock a
code.

Centre step
-----------

The centre step completes the row of the chosen level over all 28 codes, with at least 256 bits a lane at
each code. The even codes that the data step measured at that level, at the same trims and polarity, are
taken as they are, and every other code is measured, again leaving a code on its first error. The step
then takes the longest run of codes that passes on every lane of both groups, modulo 28, and sets the
code five codes above its lower end, where the fall of ``track`` meets the latest decision. A run shorter
than ten codes is centred instead, on its middle code, or on the upper of its two middle codes when its
length is even. The fall of ``track`` is a hard edge and its rise a voltage edge that the error-rate
estimate counts, which is why the code sits nearer the lower end of a long run. When every code passes,
the code is set to 14. One code serves both launch groups, because the interpolator outputs c and c + 14
sample groups A and B. The step costs at most 677 word clocks, when every code passes on PRBS31 and the
data step measured only 4 of them.

Framing
-------

The clock dividers have no reset, so the byte boundary at the demultiplexer and the packing of two bytes
into a word are arbitrary at each start. During framing, lane n sends its marker word 0xA035 + 0x100 n
once every four words, with the fill word 0xCC33 between. The marker and fill words are chosen so that no
other bit offset of the pattern reads as a marker. The receiver searches the last two words of each lane for
the marker at offsets 0 to 15, and accepts it when it is found twice, four words apart, at the same offset.
The offset is the lane's bit-slip. The word phase at which the marker arrived sets the word delay, chosen
as the common phase that needs the least delay on every lane. After 9 word clocks the receiver checks that
every lane shows its marker or the fill word on the same clock for 8 words. A marker not found within 15
words, or a check that fails, ends the step with cause framing and the lowest failing lane's index.

Status
------

The step field of ``status`` holds the code of the step that was running, as in the training table
(1 trim, 2 clock, 3 retrim, 4 data, 5 centre, 6 framing). The cause field holds one of these codes.

=====  ============  ===========================================================================
Code   Cause         Meaning
=====  ============  ===========================================================================
1      range         a comparator's trip lies outside codes 0 to 31 (index is the comparator)
2      time-out      the step ran past its time-out
3      no clock      ``rx_clk_i`` never counted right, or stopped when the windows were released
4      no words      no lane received a word during a code's count
5      no level      no level up to 15 passed (index is the lowest failing lane)
6      framing       a marker was not found or the lanes did not align (index is the lane)
7      stuck         a masked lane showed no transition while every other lane passed a run (index is the lane)
=====  ============  ===========================================================================

The register addresses, step codes, cause codes and time-outs are defined once, in the package
``slice_pkg``, which every module and testbench that names them imports. The package also holds the cost
of a closed level (70 word clocks) and of an accepted one (260) that the data step's limit is sized on,
and the training's limit of 4,000. ``train`` stops the build if 14 closed levels and an accepted one
exceed the data step's limit, or if the step limits add up to more than 4,000, and ``tb_slice_logic``
checks its measured costs against the same figures.

Checker
-------

The checker predicts every received bit from the bits 7 and 6 before it (PRBS7) or 31 and 28 before it
(PRBS31), so it needs no seed and one wrong bit counts three errors. It starts counting after two words.
Polarity is corrected before the checker. A lane stuck at 0 would read error-free and a lane stuck at 1
would read as the inverted pattern, so the checker also counts an error for every bit that ends a run of 7
zeros or 8 ones (PRBS7), or of 31 zeros or 32 ones (PRBS31). The patterns hold at most 6 or 30 zeros and 7
or 31 ones, so a clean PRBS counts none and a stuck-low and a stuck-high lane both count errors. Note that
a rule on 7 equal bits would flag the legal run of seven ones in PRBS7. Two consecutive words in which
every bit disagrees with the prediction mark the inverted pattern. A word that ends a run of ones longer
than the pattern holds is not counted, because a lane that rests high also disagrees on every bit and must
not flip its polarity. The inverted pattern holds at most 6 or 30 ones, so its detection is unaffected.
After training, the checkers keep counting the PRBS that every lane sends, and you can read and clear the
counts over the bus. Every lane's words pass through the same FIFO pointers on the same clocks, so one word
count serves all eight checkers, and ``words n`` reads the same count for every lane.

Reset and size
--------------

Only control state has an asynchronous reset: the state machines, counters, pointers and valid flags, and
every register that drives a pin or an analog block (the trims, levels, code, idle and hold bits, the
transmitted words, the status and the read data). Data registers and storage have none. These are the FIFO
and its word line, each checker's history, the trim search's bounds, the framing search's words and
offsets, the trained trims, slips and word delays that training loads at its start, the codes that a level
has measured, and the shmoo row. Each is written before it is read, or is read only behind a valid flag
that is reset. The received words are valid only once five words have entered the word line, so that the
slip and the longest word delay hold received bits, and a checker counts only from its third word. If you
add a register, reset it only if it is control state in this sense.

The reset test (``benches/reset.py``) checks in Icarus that no output bit is unknown on any edge of the word
clock or of the forwarded clock, from reset through 64 word clocks after its release, while every register
is read in turn. In the stock flow's synthesis (ASAP7, ``CORNER = WC``) the logic has these cells.

==============================================  ==========  ============  ===============
Version                                         Cells       Flip-flops    With reset
==============================================  ==========  ============  ===============
whole shmoo held, eight word counters           28,460      4,049         3,089
rows read as recorded, one count, data unreset  23,002      3,077         1,008
run windows shared, gearbox enables removed     22,953      3,077         1,008
==============================================  ==========  ============  ===============

Stock flow
----------

``make flow`` runs ``benches/flow.py``, which takes the logic through the kit's stock OpenROAD flow for ASAP7
on four threads (``NUM_CORES=4``) from synthesis through detailed routing. It then extracts the routed wires
and times the design at the slow and at the fast corner, each alone, with a derate of 5% early and late. The
word clock is constrained at 2,000 ps (500 MHz) and the receive clock at 1,000 ps, the byte clock that the
forwarded clock gives at 8 Gb/s. The 16 Gb/s stretch rate is not timed. The script never calls the flow's
``make lvs``, which fails as installed.

The core is sized for 40% utilization with a placement density of 0.60. The detailed router stops after
four passes (``-droute_end_iter 3`` in ``DETAILED_ROUTE_ARGS``), where the working floorplan is clean, so that
a floorplan that can't be routed still ends with its violations counted. It takes the pin access points that
global routing found (``-no_pin_access``). The flow's antenna repair is skipped because the platform has
no diode cell, and the routed design is still checked for antennas. The script fails when a step fails or
when one of the flow's reports is missing or can't be read.

==============================================  ================  ================
Figure                                          Slow corner       Fast corner
==============================================  ================  ================
Worst setup slack                               244.7 ps          379.5 ps
Worst hold slack                                24.6 ps           17.9 ps
Routing violations                              0
Cells after routing (no taps, fill or decap)    23,365
Flip-flops                                      3,077
Wall time on four threads                       1,487 s
CPU time                                        79.3 minutes
==============================================  ================  ================

The run was made on a machine shared with other jobs. Detailed routing takes 882 s of it in four passes.

Training result
---------------

The model bench reports a lane's training figures only for a run that ended with done set, fail clear,
and every lane's received bits equal to those sent at the final settings. Any other run reports level 0
and a clock count above 4,000, so that the training and level rows are missed and not passed by a
time-out.

Testbenches
-----------

``make lint`` runs Verilator with ``-Wall`` on every module, with no waivers. ``make rtl-test`` runs every
testbench in ``tests/rtl/`` under Icarus (``-g2012``), and each prints its progress and ends with
``failures = N``. Yosys reads the whole design with ``read_slang``.

===================  ==============================================================================
Testbench            What it checks
===================  ==============================================================================
tb_prbs              both patterns against their recurrences, PRBS7 period and runs, clean, flipped,
                     inverted, stuck-low and stuck-high words (stuck-high never read as inverted),
                     and the run limits bit by bit
tb_gearbox           transmit bit order, exactly one bit-slip of 16 at three byte boundaries, a second
                     lane's own slip on the shared FIFO, word delay
tb_level_decode      the drive word of every level
tb_regs              reset values, every register written and read back, read latency, pulses, training
                     ownership, the shared word count, shmoo rows read as recorded with the high half
                     held by the low half's read, and their count and centre flag
tb_offset_trim       nine offsets from -48 to +48 mV trimmed to within one step, comparators beyond the
                     range, a trip at the rail code, a midpoint at code 0 with both rail reads passing,
                     stuck outputs, the data comparators trimmed alone while the clock comparator
                     is stuck, midpoints halfway between two codes rounded up and down to the even
                     code, and second reads moving the midpoint each way, by a trip one code early
                     and by no trip at the trip code
tb_slice_logic       training closed around a behavioural link (below)
===================  ==============================================================================

``tb_slice_logic`` closes the loop around a behavioural link, not around the real-number model. Its
comparators have 10 mV hysteresis and a 4 mV trim step, and each can take an extra offset once the windows
are clocked. The clock runs from a chosen clock level, and a lane's bits are correct only at a data level,
trim shift and code inside an eye that widens by a code each side a level. With every trim shifted by two
steps a lane needs one level more. Outside its eye a lane receives noise, or holds its last bit where the
case makes it deaf. The testbench follows the training's own state. In every run it checks that each
passing code was counted on at least 16 words on every lane, that every shmoo row was read over the bus
as training recorded it, and that every step stayed within its time-out. In every passing run it also
checks the trained code against the centre rule applied to the eye at the trained level. Its cases are
these.

==================================================  ================================================
Case                                                Result
==================================================  ================================================
Nominal, three byte boundaries and lane skews       done in 1,626 to 1,629 word clocks at the level
                                                    where the margin check first passes, code 23,
                                                    five above the lower end of codes 18 to 7, random
                                                    words aligned on every lane (one boundary needs a
                                                    word delay on group A), a failing code left within
                                                    2 clocks of counting (3 at a start code), a closed
                                                    level in 69 word clocks from codes 0, 8, 16 and
                                                    24, and the margin checked first at code 3, where
                                                    the level below failed it
Shmoo rows of the last nominal run                  four rows: level 5 with no code, even codes only at
                                                    level 6, the level 7 data row, and the level 7
                                                    centre row, the full eye
Nominal on PRBS31                                   done in 1,705 word clocks, a closed level in 77
Face-down die                                       done in 1,654 word clocks, every polarity bit set
Clock lane needing level 13                         done in 1,965 word clocks
Data step from level 1, eye open at 14, margin      done at level 15, data step 1,210 word clocks,
at 15                                               every closed level 69
Data step from level 1, eye and margin only at 15   done at level 15, data step 1,143 word clocks
Data offsets that move when the windows are         done, every data comparator trimmed to its
clocked, clock comparator's too                     clocked offset, the clock comparator to its first
Data comparator 4 beyond the range once clocked     fail, step retrim, cause range, index 4
Data comparator 3 beyond the trim range             fail, step trim, cause range, index 3
Clock comparator beyond the trim range              fail, step trim, cause range, index 8
Clock that never starts                             fail, step clock, cause no clock, index 8
Lane 2 stuck low, lane 5 stuck high                 fail, step data, cause stuck, the lane's index, at
                                                    the level where the other lanes open, with that
                                                    lane alone masked
Groups A and B with eyes four codes apart, each     done at level 6, where a group is deaf at codes 0
deaf outside its eye                                and 16 while the other passes, no lane masked
Lane 5 stuck high, groups deaf as above             fail, step data, cause stuck, index 5
Lane 2 marginal until level 8, the others open at   done at level 9, where lane 2 passes the margin
6                                                   check, no lane masked
Lane 3 inverting its pattern every 48 word clocks   fail, step data, cause no level, index 3, not a
                                                    time-out (data step 1,494 word clocks)
Lane 2 stuck low, clock lane needing level 13       fail, step data, cause stuck, index 2, at level 14
No level opens the eye                              fail, step data, cause no level, after level 15
                                                    in 759 word clocks
Margin check that never passes                      fail, step data, cause no level, trims unshifted
Data step held in its first margin measurement      fail, step data, cause time-out, trims unshifted
Lane 6 with an eye of 9 codes at level 6            done at level 7, where the margin check passes
Every lane with 7 codes about 1, 7, 13 and 21,      done at level 6 on the code at the middle of the
each holding 4 even codes and one start code        seven, from start codes 0; 0, 8; 0, 8, 16; and
                                                    0, 8, 16, 24
Every lane with 7 codes holding 3 even codes        done one level higher, where 9 codes hold 5
Common eye of 8 codes, 10 to 17                     done, code 14, the upper middle code
Every lane with codes 17 to 1                       done, code 22, five above code 17
Eye open at every code, on PRBS31                   done, code 14, centre step 677 word clocks
Each step held in turn                              fail, that step, cause time-out, after its
                                                    time-out
==================================================  ================================================

The closed-loop bench on the real-number model (``benches/logic.py``) runs the same training under
Verilator, every case on three fixed seeds. Its cases cover a comparator beyond the trim range, stuck-low
and stuck-high lanes, a clock that never starts, the trims, a face-down die, 59 um, random divider states,
both power-up states of the clock comparator, a time-out in each step, the data step from level 1 at
15 um and at 43 um with the lanes closed below level 15, and the model's own eye moved to each of the 28
codes.

The moved eye is judged on the eye that the model presents at 15 um. After a training that ends done, the
bench scans every code over the bus at the trained level and trims, as the centre step does. It writes
``pi_code``, waits the training's flush, clears the counts and reads the errors of every lane 8 word clocks
later. A code with an error there fails, and any other code is read again once at least 32 words (512 bits
a lane) are in. The trained code must lie within one code of the code that the centre rule gives on the
codes that pass on every lane, and PRBS must then run clean at the trained code. The one code allows for a
code at the edge of the eye that passes the training's 256 bits and fails the scan's 512. A code above 27
fails, although it samples the phase of a code one UI earlier, because the centre step scans codes 0 to 27
only. A scanned code whose count does not reach 32 words within 57 word clocks fails the case. Run with ``+judge_test``, the bench checks the centre rule and this judge on known
rows and prints ``failures = N``. ``benches/logic.py`` runs that first and adds its failures to the
bench's figure, and the unit tests run it in Icarus.

Some cases set the eye with the bench. The bench maps the logic's code to the model's before it reaches the
model, so that a code it opens behaves as the code that the model's own eye trains at (found by a first
training in the same case), and any other code as the code half a UI away, where both groups' windows miss
their lobes. These cases are an eye of exactly four even codes (10 to 16), eyes of nine codes about codes
0, 7, 14 and 21, an eye open at every code, and an eye of sixteen codes from code 24 to code 11. Each must
train on exactly the code that the centre rule gives for the open codes, and its centre row, read over
the bus, must equal them. The model's own eye is 7 to 11 codes wide, where the middle of the run lies
within a code of the rule, so the sixteen-code eye is the case that refuses a centre at the middle of the
run (code 4 against code 1). In the marginal-lane case the bench flips a bit in about one byte in four of
lane 2 while the data level at the far die is at or below the lowest level that the model's own eye
passes, and the training must end done one level higher. While any training runs the bench reads every
shmoo row over the bus, and a missed row fails the case. With ``+trace`` a case prints the same trace as
mission mode, with the rows and the masked lanes.

Every failed check prints its own line. Where the block tables at the corner decide the outcome, the bench
adds a cause line (``CAUSE``) with the figures behind it, and ``benches/logic.py`` prints both under the
case.

======================================  ==========================================================================
Failed check                            Cause line
======================================  ==========================================================================
Shifted trim can't hold at 0 V          the training hold rule (two trim steps and 4.5 sigma) against the
                                        hysteresis, and the largest trim error that can still hold
Trim more than one code from midpoint   the comparator's noise in trim steps
Data step ends with no level            level 15's first lobe against the sensitivity, the margin left with the
                                        trims moved by two steps, and its own second lobe's undershoot in the
                                        front end against the hysteresis and the blanking
Clock comparator trips on second lobes  the clock level's second-lobe undershoot against the blanking and the
                                        hysteresis
======================================  ==========================================================================

The bench's figure depends on the tables it runs on. With the committed test tables
(``tests/cases/char_tables_tt``) and under ``signoff sim signoff/slice.toml logic --corner tt``, which
characterises the blocks first, the hysteresis is 15.44 mV and the bench gives the same 5 failed checks in
177 runs, all with cause no level. They are 59 um on every seed (level 15's first lobe 1.11 times the
sensitivity, -0.9 sigma with the trims moved by two steps) and the data step from level 1 at 43 um on
seeds 2 and 3, where the margin check fails at level 15 with the trims moved by two steps. Every moved eye
trains done, at level 3 (level 4 on two runs), on the code of the rule or one code from it (55 and 29 of
84 runs), with scanned runs of 7 to 11 codes. On those tables the wide-eye case spends 629 word clocks in
its centre step, and the data step from level 1 at 15 um takes 1,193 to 1,198.
