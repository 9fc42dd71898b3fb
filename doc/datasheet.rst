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
64 N fins per weight) drives the coil through 50/weight ohm and a 150 fF times weight series capacitor.
The capacitor stores the coil current of a rising edge and returns it on the falling edge. The 15 levels
decode to drive words 1, 2, 3, 4, 5, 6, 7, 8, 10, 12, 16, 22, 30, 42 and 63, chosen from the measured first
lobe, because the lobe saturates near VDD x M / Ltx at the top of the range.

The figures below are from ``benches/tx_drv_bench.py`` (``tb_tx_drv.sp`` through the coil model at 43 um),
run at each corner. The full tables are ``model/tables/tx_drv_<corner>.json``.

======================================================  ========================  ===================
Figure                                                  Value                     Bench
======================================================  ========================  ===================
First lobe at 43 um, level 15, tt / ss / ff             92.5 / 75.7 / 104.7 mV    ``tx_drv_bench.py``
Base width of that lobe, tt / ss / ff                   28.1 / 26.6 / 29.5 ps     ``tx_drv_bench.py``
Second lobe over first, level 15, tt / ss / ff          0.27 / 0.18 / 0.36        ``tx_drv_bench.py``
First lobe at 43 um, level 12 (tt) / 14 (ss) / 11 (ff)  68.0 / 63.3 / 77.4 mV     ``tx_drv_bench.py``
Peak coil current, level 15, tt / ss / ff               133.5 / 108.0 / 150.5 mA  ``tx_drv_bench.py``
Driver energy per bit, level 2 / 4 / 15, tt             0.084 / 0.126 / 1.386 pJ  ``tx_drv_bench.py``
UI widths at ``q`` of the serialiser                    124.1 / 125.9 ps          ``tb_tx_ser4.sp``
======================================================  ========================  ===================

Receiver comparator
-------------------

``rx_cmp`` places the receive coil between ``inp`` and ``inn``, each biased at ``vcm`` through 200 ohm,
which also damps the coil. An NMOS input pair with 600 ohm loads feeds a cross-coupled latch on the same
nodes, into which the five binary trim pairs and the state and delayed-state pushes also steer. Two gain
stages and an output converter drive ``out``. While ``track`` is high the input pair tracks the coil. While
it is low, the pair's tail is steered to a dummy pair split equally between the two first-stage outputs,
the trim current is switched off, and the delayed state is forced to follow the state, so blanking is over
before ``track`` rises again. With ``track`` held high, blanking is self-timed. ``rx_bias`` holds a beta-multiplier reference with start-up and a divider for ``vcm``.

The figures below are from ``benches/rx_cmp_bench.py`` at each corner (77 FinFETs), written to
``model/tables/rx_cmp_<corner>.json``. Sensitivity is the smallest first lobe at the pins that trips and
holds, in the window, at trim code 16.

==============================================================  ===================================  ===================
Figure                                                          tt / ss / ff                         Bench
==============================================================  ===================================  ===================
Static hysteresis (half the distance between the trip points)   12.9 / 11.6 / 13.8 mV                ``rx_cmp_bench.py``
Trim step                                                       3.02 / 3.93 / 2.68 mV                ``rx_cmp_bench.py``
Trip-point centre at codes 0 and 31                             +-47 / +-62 / +-42 mV                ``rx_cmp_bench.py``
Sensitivity at 10 / 15 / 20 / 30 / 40 ps, tt                    74.6 / 59.7 / 47.6 / 35.0 / 28.1 mV  ``rx_cmp_bench.py``
Sensitivity at 10 / 15 / 20 / 30 / 40 ps, ss                    79.5 / 62.1 / 49.5 / 33.4 / 26.0 mV  ``rx_cmp_bench.py``
Sensitivity at 10 / 15 / 20 / 30 / 40 ps, ff                    62.3 / 51.6 / 42.7 / 31.2 / 25.1 mV  ``rx_cmp_bench.py``
Delay at 5 mV overdrive, rising                                 34.8 / 35.0 / 31.1 ps                ``rx_cmp_bench.py``
Latest fall of ``track`` after the lobe's peak, 5 mV overdrive  -1.4 / -2.8 / -1.2 ps                ``rx_cmp_bench.py``
Largest other-group pulse rejected with ``track`` low           above 663 / 687 / 631 mV             ``rx_cmp_bench.py``
Blanking over before the next rise of ``track``                 46.1 / 39.9 / 51.7 ps                ``rx_cmp_bench.py``
Doublets flipped back in the window, with blanking              0 / 0 / 0 of 4                       ``rx_cmp_bench.py``
Input noise sigma from ``.noise``                               1.45 / 1.89 / 1.25 mV                ``rx_cmp_bench.py``
Supply current, comparator and bias                             1.80 / 1.43 / 2.27 mA                ``rx_cmp_bench.py``
Offset at code 16, sigma over 30 seeds                          5.74 / 5.84 / 5.66 mV                ``rx_cmp_bench.py``
==============================================================  ===================================  ===================

The static hysteresis is below the 18 mV of the plan. Both pushes draw on one source node, so the mismatch
of two sources no longer sets the hysteresis, and a 36-fin latch keeps every mismatch seed in its state
with ``track`` clocked. Together they raised the hysteresis from about 9 mV and the smallest 15 ps lobe
that trips at ss from 51 to 62 mV. The trim current returns through a switch on ``track``, so it stops
while the comparator holds. The offset bench with ``track`` clocked gives a worst trimmed offset over 30
seeds of 4.5 (tt), 6.8 (ss) and 4.3 (ff) mV, from runs in a working folder of this tree before the CI run.

Receive window
--------------

``clk_window`` makes ``track_a`` as the XOR of its inputs ``a`` and ``b`` (the interpolator outputs of
codes c and c + 14) and ``track_b`` as its complement, each driving the ``track`` pins of its group. ``hold``
forces both high. A second instance opens the clock comparator's window: it closes on the comparator's
own edge and reopens where an RC ramp of that edge (9 kohm, 10 fF), squared by one AC-coupled inverter,
crosses its mean, 39 ps (ff) to 48 ps (ss) after the edge. The cell has 31 FinFETs and a ``delay_units`` parameter of about 2.1 ps a unit.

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
