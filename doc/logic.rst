Training logic
==============

The logic of the receiving die trims the nine comparators, finds the clock level, the lowest data level
that passes with margin and the interpolator code at the centre of the eye, and aligns the words of the
eight lanes. It runs on the 500 MHz word clock of the die's own reference (``clk_i``), with 16 bits a
lane a word clock. It is synthesisable SystemVerilog in ``rtl/``, one module a file, and ``slice_logic``
is its top. It reaches the transmitting die over the package sideband, which applies ``tx_word_o``,
``tx_level_o``, ``clk_level_o`` and ``tx_idle_o`` 16 word clocks later.

============  =================================================================================
Module        Function
============  =================================================================================
prbs_gen      PRBS7 (x^7 + x^6 + 1) or PRBS31 (x^31 + x^28 + 1), 16 bits a clock, a seed per lane
prbs_check    self-synchronising checker with error and word counts and inverted-pattern detection
tx_gearbox    16-bit word to four 4-bit nibbles on the 2 GHz clock, bit 15 first
rx_gearbox    bytes on the 1 GHz ``rx_clk_i`` to words, bit-slip 0 to 15, word delay 0 to 3, four-entry FIFO with Gray pointers
level_decode  level 0 to 15 to the 6-bit drive word
regs          register block on the bus
offset_trim   both trip codes of every comparator, trim set to their midpoint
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
tx_level_o      out   4        data level, 0 is off
clk_level_o     out   4        clock lane level, 0 is off
tx_idle_o       out   1        every transmitter idle
track_hold_o    out   1        holds every track window and the clock comparator's window high
trim_o          out   9 x 5    comparator trims, index 8 the clock comparator, code 16 is zero
pi_code_o       out   5        interpolator code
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
0x07     shmoo_sel    rw      [3:0] level, [4] upper half of the shmoo row                        0
0x08+n   trim_data n  rw      [4:0] trim of data comparator n, trained                            16
0x10+n   slip n       rw      [3:0] bit-slip, [5:4] word delay, [8] polarity, trained             0
0x18     shmoo        ro      codes 0 to 15 of the selected level, or 16 to 27 in [11:0]          0
0x19     shmoo_tried  ro      bit L set for every level L that the data step tried                0
0x20+n   errors n     ro      bit errors of lane n since the last clear, saturating               0
0x28+n   words n      ro      words checked on lane n since the last clear, saturating            0
=======  ===========  ======  ==================================================================  =======

The ``tx_idle`` and ``track_hold`` bits of ``ctrl`` also follow training while it runs, so after a
successful training they read 0 and the link stays up. With polarity override set, training keeps the
polarity bits that you wrote to ``slip n``. Otherwise it sets them itself.

Training sequence
-----------------

You start training by writing 1 to bit 0 of ``ctrl``, with bit 1 selecting PRBS31 for the data step and
every later word. Training runs five steps and sets done or fail in ``status``. Each step has its own
time-out, and the worst counts below are those of a passing run, counted from the design.

===========  ==============================================================================  =====  ========
Step         What it does                                                                    Worst  Time-out
===========  ==============================================================================  =====  ========
Trim (1)     Every transmitter idle and ``track_hold`` high. For each comparator it finds      178       240
             the code where the output trips up and the code where it trips down, and
             sets their midpoint
Clock (2)    Data level 0. Raises the clock level from 1 until ``rx_clk_i`` counts right,      672       720
             then adds two levels, releases ``track_hold`` and counts again
Data (3)     From two levels below the clock's, raises the data level until every lane       2,000     2,000
             passes
Centre (4)   Scans the 28 codes again at the chosen level and sets the code at the middle      617       660
             of the codes that pass on every lane
Framing (5)  Sends framing words, sets each lane's bit-slip and word delay, checks the          98       120
             alignment, and returns to PRBS
Total                                                                                        3,565     3,740
===========  ==============================================================================  =====  ========

Every change of level or of ``tx_idle`` is followed by 20 word clocks, because the sideband applies it 16
word clocks later. The trim search runs on all nine comparators at once. It reads each comparator through
its own two-flop synchroniser 7 word clocks after each code change, first at code 0, code 31 and code 0
again, then by a 5-step binary search for each trip. The low rail is read twice because a comparator that
starts low can hold there inside its hysteresis, so a trip below code 0 is found only after a visit to
code 31. A trip outside the range, or a midpoint at code 0 or 31, fails the step with cause range and the
lowest failing comparator's index (8 is the clock comparator). The trim step never reports done at a rail
code.

The clock step divides ``rx_clk_i`` by eight in its own domain and counts the edges of that signal
through a synchroniser for 21 word clocks. It counts right at 9 to 11 toggles. A clock that never counts
right, or stops once the windows are released, fails the step with cause no clock and index 8. Each
level takes 42 word clocks, so a clock that starts only at level 15 gives the worst count.

The data step scans codes 0 to 27 at each level. At each code it waits 9 word clocks for the receive path
to flush, then counts errors and words for 4 words. A code passes on a lane with no errors and at least 3
words, and a level passes when every lane has a run of at least 13 passing codes modulo 28, so an eye that
wraps from code 27 to code 0 counts as one run. The code at the middle of the longest run that passes on
every lane is then checked for 16 words with every data trim shifted by +2 and by -2 steps, and must stay
error-free. The clock comparator's trim is not shifted, because the clock lane's margin comes from its two
extra levels. A level costs 468 word clocks when it passes, 414 when it fails at the margin check, and 246
when a lane fails 16 codes and the scan stops early. The 2,000-clock time-out therefore allows four full
levels, which covers a data level up to three above the clock's. When level 15 fails, the index in
``status`` is the lowest lane that failed 16 codes if the scan stopped early, because the lanes whose
codes were not all scanned also read as closed. Otherwise it is the lowest lane without a run of 13
codes, or the lowest lane that failed the margin check.

The data and centre scans assume that a code change reaches the checker within 9 word clocks (the
demultiplexer, one word of packing, the FIFO and its synchroniser, and the slip register). A receive path
with more latency makes codes at the edges of the eye fail, which narrows the runs. You can change the
flush with the ``FlushClocks`` parameter of ``train``, at a cost of 28 word clocks a level per clock.

A checker that locks to the inverted pattern flips its lane's polarity bit, and the level is scanned again
from code 0. Each lane flips at most once a scan, because the words already in the receive path still read
inverted for a few clocks. This handles a face-down die.

The centre step scans all 28 codes with 12 words each and sets the middle of the longest run that passes
on every lane. One code serves both launch groups, because the interpolator outputs c and c + 14 sample
groups A and B.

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

=====  ============  ===========================================================================
Code   Cause         Meaning
=====  ============  ===========================================================================
1      range         a comparator's trip lies outside codes 0 to 31 (index is the comparator)
2      time-out      the step ran past its time-out
3      no clock      ``rx_clk_i`` never counted right, or stopped when the windows were released
4      no words      no lane received a word during a code's count
5      no level      no level up to 15 passed (index is the lowest failing lane)
6      framing       a marker was not found or the lanes did not align (index is the lane)
=====  ============  ===========================================================================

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
counts over the bus.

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
tb_gearbox           transmit bit order, exactly one bit-slip of 16 at three byte boundaries, word delay
tb_level_decode      the drive word of every level
tb_regs              reset values, every register written and read back, read latency, pulses, training
                     ownership, the shmoo record
tb_offset_trim       nine offsets from -48 to +48 mV trimmed to within one step, comparators beyond the
                     range, a trip at the rail code, stuck outputs
tb_slice_logic       training closed around a behavioural link (below)
===================  ==============================================================================

``tb_slice_logic`` closes the loop around a behavioural link, not around the real-number model. Its
comparators have 10 mV hysteresis and a 4 mV trim step, the clock runs from a chosen clock level, and a
lane's bits are correct only at a data level, trim shift and code inside an eye that widens with the
level. Its cases are these.

===============================================  ===================================================
Case                                             Result
===============================================  ===================================================
Nominal, three byte boundaries and lane skews    done in 2,286 to 2,289 word clocks, at the data
                                                 level where the margin check first passes, code at
                                                 the eye centre, random words aligned on every lane
                                                 (one boundary needs a word delay on group A)
Face-down die                                    done in 2,302 word clocks, every polarity bit set
Clock lane needing level 13                      done in 2,625 word clocks
Data comparator 3 beyond the trim range          fail, step trim, cause range, index 3
Clock comparator beyond the trim range           fail, step trim, cause range, index 8
Clock that never starts                          fail, step clock, cause no clock, index 8
Lane 2 stuck low, lane 5 stuck high              fail in the data step after raising the level
Lane 2 stuck low, clock lane needing level 13     fail, step data, cause no level, index 2, at level 15
Lane 6 with an eye of 9, 11 and 13 codes         done in 2,525 word clocks at the level that opens
                                                 13 codes
===============================================  ===================================================

The closed-loop bench on the real-number model, the reset test and the flow are not built yet.
