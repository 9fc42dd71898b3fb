Datasheet
=========

The slice carries eight data lanes and a forwarded clock lane between two stacked dies through coil
pairs on a 50 um pitch. Every figure on this page comes from ngspice on the xschem netlists with
estimated wire loads (schematic), at the typical corner (0.70 V, 25 C) unless a corner is named, and
names the design bench that made it. Nothing is extracted from a layout. The coils have their own page,
``doc/datasheet_coil.rst``, and the voltage budget is in ``doc/link_budget.rst``.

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
Highest level that holds from both power-up states      15 / 15 / 14                 ``levels.py``
Driver energy per bit, word 3 / 4 / 63, tt              0.178 / 0.223 / 2.86 pJ      ``tx_drv_bench.py``
UI widths at ``q`` of the serialiser                    124.1 / 125.9 ps             ``tb_tx_ser4.sp``
======================================================  ===========================  ===================

The energy per word about doubled with the damped unit (0.105 pJ/bit at word 3 before), because the larger
series capacitor is charged further at each transition. The serialiser was not rerun.

Receiver comparator
-------------------

``rx_cmp`` places the receive coil between ``inp`` and ``inn``, each biased at ``vcm`` (0.77 vdd) through
200 ohm, which also damps the coil. An NMOS input pair with 600 ohm loads feeds a cross-coupled latch of
52-fin pairs on the same nodes, into which the five binary trim pairs and the state and delayed-state
pushes also steer. Two gain stages and an output converter drive ``out``. While ``track`` is high the input
pair tracks the coil. While it is low, the pair's tail is steered by a 144-fin switch (about 20 mV) to a dummy pair
split equally between the two first-stage outputs, the trim current is switched off, and the delayed state
is forced to follow the state, so blanking is over before ``track`` rises again. With ``track`` held high,
blanking is self-timed. ``rx_bias`` holds a beta-multiplier reference at 2.5 uA a fin with start-up and a
divider for ``vcm``, so that every tail and bias device stays saturated at ss.

The figures below are from the functions of ``benches/rx_cmp_bench.py`` run by hand at each corner on the
current cell (72 devices), and from the offset bench (``signoff sim signoff/slice.toml offset``, 30 seeds,
two-pass trim). Sensitivity is the smallest first lobe at the pins that trips and holds, in the window, at
the middle trim code.

==============================================================  ===================================  ===================
Figure                                                          tt / ss / ff                         Bench
==============================================================  ===================================  ===================
Static hysteresis (half the distance between the trip points)   15.44 / 16.13 / 15.15 mV             ``rx_cmp_bench.py``
Trim step (ramps)                                               2.90 / 3.88 / 2.61 mV                ``rx_cmp_bench.py``
Trim range                                                      +-44.9 / +-60.2 / +-40.4 mV          ``rx_cmp_bench.py``
Sensitivity at 27 ps                                            41.9 / 50.7 / 34.1 mV                ``rx_cmp_bench.py``
Sensitivity at 15 ps, ss                                        96.2 mV                              ``rx_cmp_bench.py``
Input noise sigma from ``.noise``                               1.406 / 1.676 / 1.261 mV             ``offset.py``
Least Vds - Vdsat of a tail or bias device                      133.5 / 53.4 / 175.2 mV              ``offset.py``
Worst trimmed residual over 30 seeds                            6.08 / 6.67 / 7.36 mV                ``offset.py``
Hysteresis of the worst seed                                    9.11 / 11.58 / 9.14 mV               ``offset.py``
(Vhys - \|Xres\|) / sigma_n, worst seed                         6.48 / 6.04 / 5.85                   ``offset.py``
(Vhys - 2 steps - \|Xres\|) / sigma_n, worst seed               2.61 / 1.28 / 1.72                   ``offset.py``
Supply current, comparator and bias, ss                         1.54 mA                              ``rx_cmp_bench.py``
Self-timed blanking, ss                                         74 ps                                ``rx_cmp_bench.py``
==============================================================  ===================================  ===================

The hold rules ask (Vhys - \|Xres\|) / sigma_n of about 8.4, 8.2 and 8.6 with no second-lobe residue, and the
training rule 4.5 after two steps, so neither is met. The hysteresis of the worst seed, not the nominal
cell, sets the margin: over the seeds it spreads from 9 to 32 mV in mission mode. The larger latch costs
sensitivity, so the 27 ps lobe that trips at ss rose from 38.3 to 50.7 mV. The offset bench at tt, ss and ff
also runs in every CI run, whose figures the README gives.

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
