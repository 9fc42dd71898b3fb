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

Receive back-end
----------------

Divider charge sharing
   The first divider fed its master latch from the slave's storage node, and charge sharing pulled that node
   to 0.42 V each time the master opened. The master now takes a driven inverter output.

Demultiplexer race
   Every ck2 edge follows a ck edge by a fixed delay, and with a fast divider the ck2 edges fell within
   about 30 ps of the even-sample transitions. A longer divider output delay centres them.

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

Lane
----

Operating point of the lane
   ngspice finds no operating point for the lane or for the clock path, since dividers without reset and
   the receiver's hysteresis have several stable states. The lane starts from all nodes at zero with a
   100 ps supply ramp (``uic``), as a die powers up, and measures only after it has settled.
