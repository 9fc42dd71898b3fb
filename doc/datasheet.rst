Datasheet
=========

The slice carries eight single-ended data lanes at 8 Gb/s each and a forwarded 4 GHz clock between two
stacked dies, through coil pairs on a 50 um pitch, with no contact between the dies. Each data transition
drives a current pulse into a transmit coil through a series-capacitor driver with 15 power levels. The
receive coil sees a voltage doublet, and a hysteresis comparator with a 5-bit offset trim turns its first
lobe back into NRZ while its own half UI is open. The forwarded clock takes the same path through its own
coil, is split into quadrature and deskewed by a 32-code phase interpolator, and clocks half-rate samplers
and a 1:8 demultiplexer. The training logic on the receiving die (the Training logic page,
``doc/logic.rst``) trims every comparator, sets the clock and data levels and the phase code, and aligns
the words.

Every figure on this page comes from ngspice on the xschem netlists with estimated wire loads (schematic)
or from the real-number model on tables characterised from them, and names the run or bench that made it.
Nothing is extracted from a layout. The coils have their own page, ``doc/datasheet_coil.rst``, and the
voltage budget is in ``doc/link_budget.rst``.

Block diagram
-------------

::

   transmitting die                                      | receiving die                      track (own half UI)
    d[3:0] 4 x 2 Gb/s                                    |                                       v
     -> tx_ser4 -> tx_drv -> TX coil ~~ M(d) ~~ RX coil -> rx_cmp -> rx_samp x2 -> rx_demux -> q[7:0] at 1 GHz
         ^ group A/B phases  ^ drive[5:0]                |          ^ trim[4:0]  ^ ck, ckb     ^ ck2, ck1
    clock lane, 1010 on group A phases                   |
     -> tx_ser4 -> tx_drv -> TX coil ~~ M(d) ~~ RX coil -> rx_cmp -> clk_quad -> clk_pi x2 -> clk_buf -> lanes
                                                         |    ^ own clk_window      ^ codes c, c+14 -> clk_window -> track

The nine coils lie in one row, D0 D1 D2 D3 CK D4 D5 D6 D7. Even positions launch on group A phases and odd
positions half a UI later on group B phases, so both neighbours of a coil are in the other group.

Pins
----

========================  =========  =======================================================================
Pin                       Side       Meaning
========================  =========  =======================================================================
d0 to d3                  TX lane    quarter-rate data, 2 Gb/s each, on the four 2 GHz phases
ck0, ck90, ck180, ck270   TX lane    2 GHz transmit phases of the lane's launch group
drive0 to drive5          TX lane    drive word of the power level, from the level decode
coil                      TX lane    transmit coil, single turn, returned to vss
inp, inn                  RX lane    receive coil, four turns
trim0 to trim4            RX lane    comparator trim, code 16 is zero offset, a higher code raises the trip
track                     RX lane    receive window of the lane's group, high while the comparator listens
ck, ckb, ck2, ck1         RX lane    sampler clocks of the group and the divided clocks of the demultiplexer
q0 to q7                  RX lane    demultiplexed bits at 1 GHz, q0 received first
hold_data, hold_clock     RX clock   hold every data window and the clock comparator's own window open
sela, wa, selb, wb        RX clock   interpolator A takes code c and B code c + 14, each as sel one-hot at
                                     code // 14 (sel0 first) with w0 to w(code mod 14 - 1) high and the
                                     other weights low
vdd, vss                  every      0.70 V supply and ground
========================  =========  =======================================================================

The logic's ports and registers are in the Training logic page.

Operating conditions
--------------------

======  ========  ===========  =========  =========  ==============  ===========
Corner  Process   Supply       Temp       Res, cap   Coil coupling   Wire load
======  ========  ===========  =========  =========  ==============  ===========
tt      tt        0.70 V       25 C       x1.00      x1.00           0.15 fF
ss      ss        0.665 V      100 C      x1.15      x0.90           0.15 fF
ff      ff        0.735 V      0 C        x0.85      x1.10           0.15 fF
======  ========  ===========  =========  =========  ==============  ===========

The die distance is 15 to 59 um. Every local net carries 0.15 fF of estimated wire, and each binding lane
and block row is run again with it doubled.

Training
--------

Training runs six steps on the receiving die (trim, clock, retrim, data, centre and framing) within 3,500
word clocks of time-outs, against the 4,000 that the specification allows. The Training logic page gives
each step and the counts measured on its testbench. On the model, training ends done at 28 and 43 um at
every corner, at 15 um at ss and at 59 um at ff (see Results).

Results
-------

The figures below come from the local whole sign-off run of commit 5e94cd8 (``bash .ci/run``, clean
clone), schematic netlists and the model on their tables, with the wire load doubled (x2) beside the
nominal one (x1) where a twin runs; every row figure equals the one that the run of commit 00a2bde gave,
where both ran. "none" means the point gave no figure, and the reason is in ``signoff/pending``.

==========================================  ==============  ====  ==========  ==========  ==========
Row                                         Limit           Wire  tt          ss          ff
==========================================  ==============  ====  ==========  ==========  ==========
PRBS7 errors, 43 um, two aggressors         0 in 127 bits   x1    0 in 128    0 in 128    0 in 128
\                                           \               x2    0 in 128    4 in 128    0 in 128
Sampling window at the sampler input        56 ps at ss     x1    112.23 ps   104.74 ps   114.93 ps
\                                           \               x2    106.80 ps   101.38 ps   112.67 ps
Model against transistors on the window     20%             x1    4.06%       10.16%      1.85%
\                                           \               x2    6.93%       14.79%      3.41%
Energy at the level trained for 15 um       1.2 pJ/bit      x1    0.59
PRBS7 errors in that energy run             0               x1    48 in 128
Training time, 15 um                        4,000 clocks    x1    failed      1,312       failed
Training time, 28 um                        4,000 clocks    x1    1,295       1,651       1,872
Training time, 43 um                        4,000 clocks    x1    1,904       1,872       1,724
Training time, 59 um                        4,000 clocks    x1    failed      failed      1,872
Lowest passing level, 15/28/43/59 um        1 to 15         x1    0/4/12/0    4/11/15/0   0/6/8/14
Estimated BER, 43 um                        1e-12 at ss     x1    1.11e-26    2.53e-16    1.43e-11
Residual offset after trim, 30 seeds        12 mV           x1    3.18 mV     3.44 mV     3.61 mV
\                                           \               x2    3.33 mV     2.92 mV     3.72 mV
Offset before trim                          reported        x1    9.99 mV     8.51 mV     9.12 mV
Deskew step, nominal and five seeds         6 ps            x1    9.34 ps     5.61 ps     9.70 ps
\                                           \               x2                5.95 ps
Deskew range over 32 codes                  125 ps          x1    130.4 ps    134.7 ps    127.5 ps
\                                           \               x2                135.2 ps
Logic bench failures                        0                     95
Calibration failure flagged                 1                     1
Reset test, unknown output bits             0                     0 of 220
Flow routing violations                     0                     0
Flow setup slack, slow corner               0 ps                  244.73 ps
Flow setup slack, fast corner               0 ps                  379.51 ps
Flow hold slack, slow corner                0 ps                  24.63 ps
Flow hold slack, fast corner                0 ps                  17.89 ps
16 Gb/s, 43 um (stretch)                    0 errors        x1    none
59 um, eight neighbours (stretch)           0 errors        x1    0 in 128
==========================================  ==============  ====  ==========  ==========  ==========

A limit is a maximum except for the bits compared, the window, the level, the range, the flag,
the slacks and the reset test's bits, which are minimums. The flow's derate is 5% early and late.

The project's own rows in the same run: tail headroom 142.5, 53.3 and 166.7 mV (at least 50), hold margin
16.25, 16.11 and 19.74 sigma_n (at least 7.03), training hold margin 11.96, 12.42 and 15.28 sigma_n (at
least 4.5), worst residual 3.18, 3.44 and 3.61 mV (at most 4), highest level holding 10, 15 and none (15),
``track`` fall margin 23.09, 14.35 and 8.99 ps (at least 19.9), and the model's place in the eye 0.59,
0.63 and 0.02 codes from the transistors' (within one), at tt, ss and ff.

Margins and plots
-----------------

==============================  =========================================================================
Plot                            What it shows
==============================  =========================================================================
``bathtub_43um.png``            estimated error rate against phase code at 43 um, model, each corner, with
                                the transistor lane's window marked
``training_trace_tt.png``       step, level and code against word clocks, logic on the model at tt
``shmoo_tt.png``                data level against phase code, logic on the model at tt
``eye_typical.png`` and others  sampler data input at 43 um, schematic, tt, ss and ff
``sensitivity.png``             the comparator's trip amplitude against lobe width, each corner
``level_residue.png``           own and other-group residue against level at 43 um, level deck
``coil_coupling.png``           coupling between the coils against distance
==============================  =========================================================================

Each plot names the run that made it. The plots of this release come from the local whole sign-off run of
commit 00a2bde.

Not modelled
------------

Bumps and pads, the coils of any die in between, eddy losses in the substrate, and the layout's own
parasitics are not modelled. The wire load is an estimate on every local net. Device noise is taken from
``.noise`` and added in the model, since ngspice's devices are silent in transient.

Transmitter
-----------

``tx_ser4`` retimes each quarter-rate input on its own 2 GHz phase and multiplexes the four onto ``q``
with tri-state legs enabled by two overlapping phases. ``tx_drv`` holds a shared four-stage buffer (6, 30,
150 and 750 fins) and six ``tx_drv_unit`` cells of weight 1 to 32 on one coil. In each unit a NAND of the
data and the enable drives the output PMOS gate and a NOR drives the NMOS gate, and the output (80 P and
64 N fins per weight) drives the coil through 120/weight ohm, bridged by a 50 fF times weight speed-up
capacitor, and a 350 fF times weight series capacitor. The capacitor stores the coil current of a rising
edge and returns it on the falling edge. The resistor damps that return into one long, low slope, and the
speed-up capacitor passes the edge so that the first lobe keeps its peak. The 15 levels decode to drive
words 1, 2, 3, 4, 5, 6, 7, 8, 10, 12, 16, 22, 30, 42 and 63, chosen from the measured first lobe, because
the lobe saturates near VDD x M / Ltx at the top of the range.

The figures below are from the level deck (``benches/levels.py``, driver, coil row at 43 um and both
comparators) and from ``benches/tx_drv_bench.py``, each run by hand at the corner on the current unit.
The residues are read with ``track`` taken to fall 29 ps after the first lobe's peak, two phase codes early.

======================================================  ===========================  ===================
Figure                                                  tt / ss / ff                 Bench
======================================================  ===========================  ===================
First lobe at 43 um, level 15                           95.0 / 79.2 / 105.4 mV       ``levels.py``
Base width of that lobe                                 28.8 / 26.4 / 32.6 ps        ``levels.py``
Own second-lobe residue at the next rise, level 15      10.3 / 5.0 / 17.8 mV         ``levels.py``
Other group's residue on the lane, level 15             4.2 / 2.3 / 6.4 mV           ``levels.py``
Own residue, level 12                                   3.2 / 1.7 / 4.6 mV           ``levels.py``
Highest level that holds from both power-up states      10 / 15 / none               ``levels.py``
Driver energy per bit, word 3 / 4 / 63, tt              0.178 / 0.223 / 2.86 pJ      ``tx_drv_bench.py``
UI widths at ``q`` of the serialiser                    124.1 / 125.9 ps             ``tb_tx_ser4.sp``
======================================================  ===========================  ===================

The energy per word about doubled with the damped unit (0.105 pJ/bit at word 3 before), because the larger
series capacitor is charged further at each transition. The serialiser was not rerun.

Receiver comparator
-------------------

``rx_cmp`` places the receive coil between ``inp`` and ``inn``, each biased at ``vcm`` (0.77 vdd) through
200 ohm, which also damps the coil. A linear stage comes first: an NMOS pair of 192 fins with one tail a
side, whose sources are joined by 700 ohm in parallel with 70 fF, into 480 ohm loads. The degeneration
gives the first lobe more gain than the static input, and the stage's gain divides the offset of what
follows. The first stage, a 96-fin pair with 480 ohm loads, carries a cross-coupled latch of 73-fin pairs on
its outputs, and two hold pairs on their own tail pull the latch towards the new state from each trip until
the delayed state has followed it. Two gain stages and an output converter drive ``out``. The trim is a DAC
of five binary resistors from vdd, each steered into one of the linear stage's two source nodes, so its step
is set by a resistor ratio and the degeneration. While ``track`` is high the first stage follows the linear
stage. While it is low, the 152-fin switch above its tail opens and a 48-fin switch dumps the tail current
to vdd, the latch holds the state, and the delayed state is forced to follow the state, so blanking is over
before ``track`` rises again. With
``track`` held high, blanking is self-timed. ``rx_bias`` holds a beta-multiplier reference with start-up and a
divider for ``vcm``, so that every tail and bias device stays saturated at ss.

The figures below are from ``python3 benches/rx_cmp_bench.py --corner C --jobs 1`` at each corner on the
current cell (69 FinFETs, nominal devices unless a row says seeds), and from the offset bench
(``signoff sim signoff/slice.toml offset --corner C -j 1``, 30 seeds, two-pass trim, nominal wires).
Sensitivity is the smallest first lobe at the pins that trips and holds, in the window, at the middle trim
code, and k is its ratio to the static hysteresis at 27 ps.

==============================================================  ===================================  ===================
Figure                                                          tt / ss / ff                         Bench
==============================================================  ===================================  ===================
Static hysteresis (half the distance between the trip points)   25.44 / 26.22 / 27.57 mV             ``rx_cmp_bench.py``
Trim step (ramps)                                               2.754 / 2.841 / 2.790 mV             ``rx_cmp_bench.py``
Trim range                                                      +-42.7 / +-44.0 / +-43.3 mV          ``rx_cmp_bench.py``
Sensitivity at 15 ps                                            40.2 / 60.5 / 37.6 mV                ``rx_cmp_bench.py``
Sensitivity at 27 ps                                            29.1 / 41.7 / 28.6 mV                ``rx_cmp_bench.py``
Sensitivity at 40 ps                                            23.6 / 32.3 / 24.4 mV                ``rx_cmp_bench.py``
k at 27 ps                                                      1.14 / 1.59 / 1.04                   ``rx_cmp_bench.py``
k x sigma_n                                                     1.50 / 2.54 / 1.25 mV                ``rx_cmp_bench.py``
Input noise sigma from ``.noise``                               1.315 / 1.599 / 1.199 mV             ``rx_cmp_bench.py``
Decision at 5 mV overdrive, after the 27 ps lobe's peak         -1.1 / -0.7 / -1.4 ps                ``rx_cmp_bench.py``
Least Vds - Vdsat of a tail or bias device                      142.5 / 53.3 / 166.7 mV              ``rx_cmp_bench.py``
Largest doublet at the pins held, none flipped back             743 / 606 / 842 mV                   ``rx_cmp_bench.py``
Supply current, comparator and bias                             3.38 / 3.34 / 4.11 mA                ``rx_cmp_bench.py``
Self-timed blanking                                             54.6 / 75.1 / 41.7 ps                ``rx_cmp_bench.py``
Worst offset before trim, 30 seeds                              9.99 / 8.51 / 9.12 mV                ``offset.py``
Worst trimmed residual, 30 seeds                                3.18 / 3.44 / 3.61 mV                ``offset.py``
Mission-mode trim step                                          2.82 / 2.95 / 2.67 mV                ``offset.py``
Hysteresis of the worst seed                                    23.28 / 26.83 / 23.76 mV             ``offset.py``
(Vhys - \|Xres\|) / sigma_n, worst seed                         16.25 / 16.11 / 19.74                ``offset.py``
(Vhys - 2 steps - \|Xres\|) / sigma_n, worst seed               11.96 / 12.42 / 15.28                ``offset.py``
==============================================================  ===================================  ===================

The largest doublet is the driver's level 15 at 15 um scaled by 1.5, each of both signs, with the state first
forced against it. The trim's nonlinearity is 0.03 mV at tt, against a step of 2.75 mV. The trim range less
the hysteresis covers an offset of about +-17 mV at tt, which is 3.7 sigma of the offset before trim (4.7 mV
over the bench's 30 seeds). Where the first lobe of a doublet finds the comparator on its side already, the
comparator trips the other way after it from level 2 at 15 um upwards (characterisation at tt), which happens
at power-up or once a bit has been lost. In the level deck the same trip the other way, after a first lobe
that asks for none, stops levels 11 to 14 at tt and every level at ff from holding from the high power-up
state.

Receive window
--------------

``clk_window`` makes ``track_a`` as the XOR of its inputs ``a`` and ``b`` (the interpolator outputs of
codes c and c + 14) and ``track_b`` as its complement, each driving the ``track`` pins of its group. ``hold``
forces both high. A second instance opens the clock comparator's window: it closes on the comparator's
own edge and reopens where an RC ramp of that edge (9 kohm, 3.5 fF) passes the trip point of one inverter of
7 fins a side, 47 ps (ff) to 68 ps (ss) after either edge in ``benches/tb_clk_window.sp`` (schematic). The cell has 31 FinFETs and a ``delay_units`` parameter of about 2.1 ps a unit.

========================================  =====================  ====================
Figure                                    tt / ss / ff           Bench
========================================  =====================  ====================
Delay from an input edge to ``track_a``   26.2 / 33.7 / 21.5 ps  ``tb_clk_window.sp``
High time of ``track_a`` and ``track_b``  61.8 / 63.1 / 61.3 ps  ``tb_clk_window.sp``
Rise and fall, 20 to 80%                  9.8 / 14.6 / 7.4 ps    ``tb_clk_window.sp``
Input pin capacitance                     1.2 to 1.5 fF          ``tb_clk_window.sp``
========================================  =====================  ====================

Samplers and demultiplexer
--------------------------

``rx_samp`` is a StrongARM sense amplifier with a set-reset stage and keepers. ``rx_dff`` and
``rx_dff_neg`` are single-phase flip-flops on the rising and falling edge. ``clk_div2`` is a single-phase
toggle flip-flop with a delay chain that places each ``ck2`` edge between the even and odd sample
transitions. ``rx_demux`` builds the 1:8 tree from 15 flip-flops. At every rising edge of ``ck1``,
``q0`` to ``q7`` hold eight consecutive serial bits with ``q0`` the earliest, and the byte changes on the
falling edge.

=========================================================  ==============================  ====================
Figure                                                     Value                           Bench
=========================================================  ==============================  ====================
Sampler clock-to-q, rising / falling                       24.7 / 25.5 ps                  ``tb_rx_samp.sp``
Sampler clock pin capacitance                              0.60 fF                         ``tb_rx_samp.sp``
Sampler setup / hold, tt                                   -5.2 / 10.7 ps                  ``lane/aperture.py``
Sampler aperture, ss / ff                                  7.7 / 4.7 ps                    ``lane/aperture.py``
PRBS7 errors through samplers, dividers and demultiplexer  0 in 15 bytes at seven corners  ``tb_rx_demux.sp``
=========================================================  ==============================  ====================

Clock path
----------

``clk_quad`` squares up the comparator's clock into a complementary pair, low-pass filters it, and
splits it into I, Q, IB and QB with a two-stage RC polyphase filter and linear buffers. ``clk_pi`` selects
the quadrant's pair of phases and mixes them in 14 slices, then limits after the mixer. ``clk_buf`` drives
the clock pins of four lanes' samplers and a divider.

The interpolator steers a tail current made of 14 graded resistor slices between two of four 16-fin input
pairs, which take i, q, ib and qb through 4 fF capacitors onto a bias at two thirds of vdd. The mixer has
4 kohm loads, and an AC-coupled limiter with a 32-fin first stage restores full swing. The coupling networks
of i and ib differ from those of q and qb, which evens the quadrants at ss. The slices were regraded from a
settled sweep at ss.

The deskew bench (``benches/deskew.py``) runs both interpolators with the quadrature generator, the
buffers and their full load over 32 codes, nominal and five mismatch seeds. The figures below are from its
run at ss in a working folder of this tree, not from CI.

=====================================================  ===================================  ======================
Figure                                                 Value                                Bench
=====================================================  ===================================  ======================
Largest step, ss, nominal / worst seed                 4.95 / 5.61 ps                       ``benches/deskew.py``
Range over 32 codes, ss, nominal / worst seed          137.5 / 134.7 ps                     ``benches/deskew.py``
Largest step, ss, wire loads doubled, worst seed       5.95 ps                              ``benches/deskew.py``
Largest step, ff_hot_low / ff_passives_high, nominal   7.98 / 11.22 ps                      ``benches/deskew.py``
Clock-path power, ss                                   918 uW                               ``benches/deskew.py``
=====================================================  ===================================  ======================

The lane measures the delay from the clock comparator's output to the group A sampler clock pins at five
codes in its clock-path deck (``lane/clock_path.py``) at every point.

=====================================================  =========================================  ======================
Figure                                                 Value                                      Bench
=====================================================  =========================================  ======================
Clock-path delay at codes 0 / 7 / 14 / 21 / 28, tt     63.2 / 90.7 / 117.9 / 143.7 / 188.1 ps     ``lane/clock_path.py``
Largest difference of the five-code interpolation, ss  2.83 ps (interpolator before its regrade)  ``lane/clock_path.py``
=====================================================  =========================================  ======================
