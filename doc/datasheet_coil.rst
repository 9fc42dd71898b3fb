Coils
=====

Each lane has a coil pair, a single-turn transmit coil on the sending die and a four-turn receive coil
on the receiving die, stacked on the same axis. Nine pairs form one row on a 50 um pitch in the order
D0 D1 D2 D3 CK D4 D5 D6 D7. The figures below come from the coil model (``model/coil.py``), which sums
the Neumann integral over straight filaments. Every trace is split into three parallel filaments across
its width, and a filament's self term uses the geometric mean distance of its cross-section.

Geometry
--------

Both coils are square and drawn on the Pad layer, the top layer of the PDK. Every turn winds
counter-clockwise seen from the face of its die, starting at the outer corner. The inner end of the
receive coil returns to the outside on an M9 underpass, and the loop of each coil is closed by a short
lead to the driver or comparator placed under its terminals.

==========  ==========  ===========  ============  =====  ===========================
Coil        Outer (um)  Trace (um)   Spacing (um)  Turns  Terminals
==========  ==========  ===========  ============  =====  ===========================
Transmit    46          6            2             1      ``tx`` outer end, ``vss_tx``
Receive     46          2            2             4      ``rxp`` outer end, ``rxn``
==========  ==========  ===========  ============  =====  ===========================

The PDK states no thickness or sheet resistance for the Pad layer, and M8 and M9 allow no trace wider
than 40 nm. The model therefore assumes the following stack. You must revisit these values when a real
stack is known, because R and C scale directly with them.

===================================================  ===========
Assumption                                           Value
===================================================  ===========
Pad layer thickness                                  1.2 um
Pad layer sheet resistance                           0.02 ohm/sq
Pad layer minimum width and spacing                  2 um
Dielectric height to the substrate                   1.5 um
Relative permittivity                                3.9
M9 underpass, 40 nm lines at 80 nm pitch             0.72 ohm/sq
Underpass to Pad layer gap                           0.5 um
===================================================  ===========

Electrical
----------

The values are at res_scale, cap_scale and coupling_scale of 1. R is the DC resistance of the spiral
and underpass. The substrate capacitance uses the Sakurai-Tamaru line formula for every segment, which
counts the fringe between adjacent turns twice, so it is an upper bound. The winding capacitance is
the turn-to-turn and underpass capacitance weighted by the square of the voltage step between them.
Only the four side neighbours face an edge, so the diagonal neighbours carry no capacitance.

================================================  ========  =======
Figure                                            Transmit  Receive
================================================  ========  =======
Self inductance (pH)                              78.1      640
Series resistance (ohm)                           0.51      10.8
Capacitance to substrate (fF)                     38.1      73.6
Winding capacitance, terminal to terminal (fF)    0         0.93
Capacitance to each side neighbour (fF)           1.40      0.89
Capacitance to each diagonal neighbour (fF)       0         0
Self-resonance, open (GHz)                        261       62.5
Self-resonance, one terminal grounded (GHz)       137       36.4
================================================  ========  =======

The self-resonance excludes the comparator's input capacitance. The underpass carries 5.8 ohm of the
receive coil's resistance.

Coupling
--------

M is the mutual inductance of the pair on one axis, and the first lobe at the receiver follows
M / Ltx. The adjacent share is the signed mutual inductance from the transmit coil one position away
(50 um) over M, and the second share is from two positions away (100 um). The adjacent coupling
changes sign near 28 um, where its share passes through zero.

=============  ======  =======  ======  ==============  ============
Distance (um)  M (pH)  M / Ltx  k       Adjacent share  Second share
=============  ======  =======  ======  ==============  ============
15             52.2    0.668    0.233   -0.064          -0.013
28             22.1    0.283    0.099   +0.012          -0.023
43             9.75    0.125    0.044   +0.135          -0.028
59             4.75    0.061    0.021   +0.275          -0.014
=============  ======  =======  ======  ==============  ============

On one die, adjacent transmit coils couple by -4.15 pH (k = -0.053) and adjacent receive coils by
-26.0 pH (k = -0.041). Figure ``coil_coupling.png`` plots M / Ltx and the adjacent share against
distance.

Netlist
-------

You can write the coupled-inductor subcircuit of any set of coils with::

    python3 model/coil.py netlist --distance-um 43 --coils D1,D2,D3,CK -o build/coil/row_43um.sp

The subcircuit is ``coil_row``. Its ports are ``tx_<coil> rxp_<coil> rxn_<coil>`` for each listed coil
in row order, then ``vss_tx`` and ``vss_rx``.

==============  ========================================================================
Port            Connection
==============  ========================================================================
``tx_<coil>``   transmit coil, whose other end is ``vss_tx``
``rxp_<coil>``  receive coil, outer end
``rxn_<coil>``  receive coil, inner end through the underpass, floating
``vss_tx``      ground of the sending die and of the transmit coils' substrate capacitance
``vss_rx``      ground of the receiving die and of the receive coils' substrate capacitance
==============  ========================================================================

Each coil is two pi sections, each with R/2 and L/2 in series, and a quarter, a half and a quarter of
its substrate capacitance at its three nodes. The receive coil also has its winding capacitance across
its terminals. Capacitance to a side neighbour is split the same way between matching nodes. When the
neighbour is not in the list it goes to the die's ground, as for a quiet coil. Every pair of inductor
halves is coupled by a K element. R values carry ``res_scale``, C values ``cap_scale``, and die-to-die
K values ``coupling_scale``. Couplings on one die are not scaled.

A current rising into ``tx_<coil>`` gives a positive first lobe on ``v(rxp_<coil>) - v(rxn_<coil>)``
when the receiving die is face-up. With ``--face-down`` the receiving die is mirrored about the row
axis, which reverses the winding and the sign of every die-to-die M. The writer refuses a matrix whose
coupling factors reach 1 or that is not positive definite at coupling_scale 0.9, 1.0 and 1.1.

``python3 model/coil.py tables -o build/coil`` writes ``coil_elements.csv`` and one
``coil_coupling_<distance>um.csv`` per distance, which holds M and k for all 18 coils of the row.
``python3 model/coil.py report`` prints the figures of this page. A geometry given with ``--tx`` or
``--rx`` that is not positive, does not fit its turns, or leaves less than 2 um to the next coil stops
the script with an error.

Check in ngspice
----------------

The netlist at 43 um (D1, D2, D3 and CK) was run once in ngspice with a 20 ps edge of 0.7 V through
10 ohm into ``tx_d2`` and 100 kohm loads on the receive terminals. The flux on D2, the integral of
``v(rxp_d2) - v(rxn_d2)`` over the edge divided by the current step, was 9.6 pH against the model's
9.75 pH. The quiet neighbours' induced currents take the difference. The first lobe was positive with a
peak of 36 mV against M di/dt of 30 mV, the rest being ringing at the coil's self-resonance with no
damping. Face-down gave the same lobe negative. No project bench repeats this check.

Limits of the model
-------------------

Coils of dies between the two communicating dies, substrate eddy currents and the skin effect are not
modelled. At 8 GHz the skin depth in copper is about 0.7 um, close to the assumed trace thickness, so
the AC resistance of the transmit coil is higher than the DC value given here.
