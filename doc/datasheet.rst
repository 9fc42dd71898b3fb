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
with tri-state legs enabled by two overlapping phases. ``tx_drv`` holds six ``tx_drv_unit`` cells of
weight 1 to 32 on one coil. Each unit has a gated predriver with slow turn-on and fast turn-off, a
tri-state output inverter, a 450/weight ohm series resistor and a 40 fF times weight series capacitor.
The capacitor stores the coil current of a rising edge and returns it on the falling edge, so energy is
drawn from the supply on rising edges only.

==============================================  ================  =================
Figure                                          Value             Bench
==============================================  ================  =================
Latency, phase edge to ``q``                    151 ps            ``tb_tx_ser4.sp``
UI widths at ``q``                              124.1 / 125.9 ps  ``tb_tx_ser4.sp``
Peak coil current, drive word 63                40.9 mA           ``tb_tx_drv.sp``
Voltage across the TX coil, word 63             0.62 VDD          ``tb_tx_drv.sp``
Received first / second lobe at 43 um, word 63  57.5 / -11.4 mV   ``tb_tx_drv.sp``
Received first lobe at 43 um, word 63, ss / ff  38.0 / 76.7 mV    ``tb_tx_drv.sp``
Energy per rising edge, word 63                 1.35 pJ           ``tb_tx_drv.sp``
Energy per rising edge, word 8                  0.18 pJ           ``tb_tx_drv.sp``
==============================================  ================  =================

Receiver comparator
-------------------

``rx_cmp`` places the receive coil between ``inp`` and ``inn``, each biased at ``vcm`` through 200 ohm,
which also damps the coil. An NMOS input pair with 600 ohm loads feeds a cross-coupled latch on the same
nodes, into which the five binary trim pairs and the state and delayed-state pushes also steer. Two gain
stages and an output converter drive ``out``. ``rx_bias`` holds a beta-multiplier reference with start-up
and a divider for ``vcm``.

==========================================================  ==============================  =======================================
Figure                                                      Value                           Bench
==========================================================  ==============================  =======================================
Trip points at trim code 16                                 +10.5 / -6.6 mV                 ``rx_cmp_bench.py`` (``tb_rx_cmp.sp``)
Trip-point centre at codes 0 / 15 / 16 / 31                 -63.8 / -2.1 / +1.9 / +63.6 mV  ``rx_cmp_bench.py`` (``tb_rx_cmp.sp``)
Trim step                                                   4.1 mV                          ``rx_cmp_bench.py`` (``tb_rx_cmp.sp``)
Delay at 5 / 15 / 40 mV overdrive, rising                   28.6 / 22.3 / 18.9 ps           ``rx_cmp_bench.py`` (``tb_rx_cmp.sp``)
Blanking time                                               52 ps                           ``rx_cmp_bench.py`` (``tb_rx_cmp.sp``)
Doublets flipped back, with / without blanking              0 / 6 of 6                      ``rx_cmp_bench.py`` (``tb_rx_cmp.sp``)
Supply current, comparator and bias                         1.81 mA                         ``rx_cmp_bench.py`` (``tb_rx_cmp.sp``)
Trim code found by the trip-code rule                       16                              ``lane/trim.py``
Lobes of 57 to 62 mV through the coils, word 63, tt and ff  every lobe trips once           front-end deck, not kept in the project
Lobes of 39 to 46 mV, word 63, ss                           4 of 7 missed                   front-end deck, not kept in the project
==========================================================  ==============================  =======================================

The static hysteresis of about +-10 mV is below the 25 mV of the plan, because a larger static
hysteresis stopped 13 ps lobes from tripping the comparator at all. The link budget with the plan's
25 mV no longer describes this comparator, and the comparator does not yet work at the slow corner.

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
PRBS7 errors through samplers, dividers and demultiplexer  0 in 136 bits at tt, ss and ff  ``tb_rx_demux.sp``
=========================================================  ==============================  ====================

Clock path
----------

``clk_quad`` squares up the comparator's clock into a complementary pair, low-pass filters it, and
splits it into I, Q, IB and QB with a two-stage RC polyphase filter and linear buffers. ``clk_pi`` selects
the quadrant's pair of phases and mixes them in 14 slices, then limits after the mixer. ``clk_buf`` drives
the clock pins of four lanes' samplers and a divider.

The interpolator steers a tail current made of 14 graded resistor slices between two of four input
pairs, behind a resistive attenuator that keeps the pairs linear, and an AC-coupled limiter restores full
swing. The step is not yet within 6 ps at the slow corner, because the quadrature filter's outputs span
57 to 68 ps per quadrant instead of 62.5 ps.

====================================================  ======================  =============================
Figure                                                Value                   Bench
====================================================  ======================  =============================
Delay, clock input edge to ``ck`` at code 0, tt / ss  71 / 113 ps             ``clk_sweep.py``
Largest step over 32 codes, tt / ss                   5.86 / 7.70 ps          ``clk_sweep.py``
Range over 32 codes, group A, tt / ss                 135.2 / 130.9 ps        ``clk_sweep.py``
Duty cycle of ``ck`` over the codes, tt               48.9 to 50.9 %          ``clk_sweep.py``
Quadrature filter phase error, tt / ss / ff           -3.4 / +0.5 / -3.7 deg  quadrature deck of the filter
Supply current, clk_quad / both clk_pi, tt            1.27 / 0.12 mA          ``clk_sweep.py``
====================================================  ======================  =============================
