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
and the delayed state is forced to follow the state, so the pushes cancel, the latch finishes any decision
it has started and blanking is over before ``track`` rises again. With ``track`` held high, blanking is
self-timed. ``rx_bias`` holds a beta-multiplier reference with start-up and a divider for ``vcm``.

The figures below are from ``benches/rx_cmp_bench.py`` at each corner (76 FinFETs). Sensitivity is the
smallest first lobe at the pins that trips and holds, in the window, at trim code 16.

==============================================================  ===================================  ===================
Figure                                                          tt / ss / ff                         Bench
==============================================================  ===================================  ===================
Static hysteresis (half the distance between the trip points)   8.6 / 10.4 / 8.9 mV                  ``rx_cmp_bench.py``
Trim step                                                       1.82 / 2.75 / 1.54 mV                ``rx_cmp_bench.py``
Trip-point centre at codes 0 and 31                             +-28 / +-43 / +-24 mV                ``rx_cmp_bench.py``
Sensitivity at 10 / 15 / 20 / 30 / 40 ps, tt                    55.8 / 43.4 / 33.5 / 24.2 / 17.9 mV  ``rx_cmp_bench.py``
Sensitivity at 10 / 15 / 20 / 30 / 40 ps, ss                    69.7 / 50.8 / 40.8 / 27.8 / 20.8 mV  ``rx_cmp_bench.py``
Sensitivity at 10 / 15 / 20 / 30 / 40 ps, ff                    51.0 / 41.1 / 34.6 / 23.4 / 20.1 mV  ``rx_cmp_bench.py``
Delay at 5 mV overdrive, rising                                 30.0 / 29.2 / 30.6 ps                ``rx_cmp_bench.py``
Latest fall of ``track`` after the lobe's peak, 5 mV overdrive  -0.9 / -1.7 / -0.8 ps                ``rx_cmp_bench.py``
Largest other-group pulse rejected with ``track`` low           above 663 / 687 / 630 mV             ``rx_cmp_bench.py``
Blanking over before the next rise of ``track``                 46.8 / 40.6 / 52.3 ps                ``rx_cmp_bench.py``
Doublets flipped back in the window, with blanking              0 of 4 at every corner               ``rx_cmp_bench.py``
Input noise sigma from ``.noise``                               1.47 / 1.93 / 1.26 mV                ``rx_cmp_bench.py``
Supply current, comparator and bias                             1.75 / 1.45 / 2.20 mA                ``rx_cmp_bench.py``
==============================================================  ===================================  ===================

The static hysteresis is below the 18 mV of the plan, because a larger latch raised the smallest 15 ps
lobe that trips at ss to about 110 mV. The offset bench finds that 6 to 8 of 30 mismatch seeds do not hold
their state with ``track`` clocked. Both are open items.

Receive window
--------------

``clk_window`` makes ``track_a`` as the XOR of its inputs ``a`` and ``b`` (the interpolator outputs of
codes c and c + 14) and ``track_b`` as its complement, each driving the ``track`` pins of its group. ``hold``
forces both high. A second instance on the clock receiver's own squared quadrature opens the clock
comparator's window. The cell has 31 FinFETs and a ``delay_units`` parameter of about 2.1 ps a unit.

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

The interpolator steers a tail current made of 14 graded resistor slices between two of four input
pairs, behind a resistive network (8 kohm in series, 16 kohm to vdd) that keeps the pairs linear, with
2 kohm loads, and an AC-coupled limiter restores full swing. The slices were regraded from a profile
measured at ss. The deskew bench (``benches/deskew.py``) loses sampler clock edges after a code change at
ss with this interpolator and the two-stage quadrature filter, so it prints no step or range, and the
deskew rows are open.

The lane measures the delay from the clock comparator's output to the group A sampler clock pins at five
codes in its clock-path deck (``lane/clock_path.py``) at every point.

=====================================================  =======================================  ======================
Figure                                                 Value                                    Bench
=====================================================  =======================================  ======================
Clock-path delay at codes 0 / 7 / 14 / 21 / 28, tt     86.2 / 116.4 / 146.1 / 188.6 / 211.6 ps  ``lane/clock_path.py``
Largest difference of the five-code interpolation, ss  2.83 ps against every code               ``lane/clock_path.py``
=====================================================  =======================================  ======================
