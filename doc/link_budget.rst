.. Written by model/link_budget.py, run as: python3 model/link_budget.py -o doc/link_budget.rst --plot doc/coil_coupling.png

Link budget
===========

The budget compares the received first lobe of every power level with the comparator at every RX position of the row, every distance and every corner. The first lobe and its width come from the driver table (``model/tables/tx_drv_<corner>.json``, written by ``benches/tx_drv_bench.py``), which drives the D2 coil of the coil model's netlist with the transistor driver at each level. Other positions scale it by their own main M. Run ``make budget`` again whenever a driver or comparator table changes.

A level fits a position when three conditions hold:

- At the lane's own edge, Vp x (1 - same) exceeds Vt + X. Vt is the smallest first lobe that trips the comparator at the lobe's base width, read from the comparator's sensitivity curve.
- While the lane holds, the same group's pulses stay below Vhys - X.
- While the lane holds, the other group's pulses, less the largest pulse that the receive window rejects, stay below Vhys - X.

Each share is the sum of the magnitudes of M of the aggressors over the victim's own M, the worst polarity of random data. An aggressor sends the larger of its two lobes, because at the low words the second lobe is as large as the first. Every coil, the clock coil included, is driven at the same level.

Comparator figures
------------------

======  =========  ======  ==========================================================  ================  ============
Corner  Vhys (mV)  X (mV)  Sensitivity (mV at width)                                   Window rejection  Placeholders
======  =========  ======  ==========================================================  ================  ============
tt      12.9       8.0     10 ps 74.6, 15 ps 59.7, 20 ps 47.6, 30 ps 35.0, 40 ps 28.1  662.9 mV          X
ss      11.6       8.0     10 ps 79.5, 15 ps 62.1, 20 ps 49.5, 30 ps 33.4, 40 ps 26.0  687.5 mV          X
ff      13.8       8.0     10 ps 62.3, 15 ps 51.6, 20 ps 42.7, 30 ps 31.2, 40 ps 25.1  630.8 mV          X
======  =========  ======  ==========================================================  ================  ============

Where no comparator table gives a figure, the budget uses a placeholder: Vhys of 18 mV, X of 8 mV, a window that rejects other-group pulses up to 0.6 of the lane's own first lobe, and a sensitivity of 2 x Vhys at 13 ps. The placeholder curve is that of a one-pole front end fitted to that point and tripping at Vhys. Verdicts that rest on placeholders must be rerun once ``benches/rx_cmp_bench.py`` has written ``model/tables/rx_cmp_<corner>.json``.

Drive levels
------------

The first lobe at 43 um on the D2 position, its base width (at a tenth of its peak) and the second lobe over the first, with the driver's energy per bit on the typical corner:

=====  ====  ==================  ==================  ===================  =========
Level  Word  tt mV / ps / 2nd    ss mV / ps / 2nd    ff mV / ps / 2nd     tt pJ/bit
=====  ====  ==================  ==================  ===================  =========
1      1     8.5 / 9.4 / 1.09    6.1 / 9.5 / 1.02    10.8 / 9.6 / 1.10    0.064
2      2     14.7 / 10.0 / 1.03  9.6 / 10.1 / 0.98   19.8 / 10.2 / 1.01   0.084
3      3     20.6 / 10.3 / 0.97  13.1 / 10.5 / 0.94  28.0 / 10.4 / 0.91   0.105
4      4     26.4 / 10.6 / 0.92  16.6 / 10.8 / 0.91  35.4 / 10.6 / 0.83   0.126
5      5     31.5 / 10.7 / 0.86  19.6 / 11.1 / 0.88  41.9 / 10.8 / 0.75   0.147
6      6     36.3 / 10.9 / 0.81  22.1 / 11.3 / 0.85  47.5 / 11.0 / 0.68   0.168
7      7     40.6 / 11.1 / 0.75  24.3 / 11.5 / 0.81  52.4 / 11.2 / 0.61   0.189
8      8     44.6 / 11.2 / 0.70  26.4 / 11.8 / 0.78  56.8 / 11.4 / 0.55   0.210
9      10    50.7 / 11.6 / 0.60  30.0 / 12.2 / 0.72  63.8 / 11.8 / 0.44   0.251
10     12    54.8 / 12.0 / 0.51  33.1 / 12.4 / 0.65  69.4 / 12.3 / 0.36   0.293
11     16    61.1 / 12.7 / 0.36  38.6 / 12.9 / 0.53  77.4 / 13.3 / 0.27   0.375
12     22    68.0 / 13.8 / 0.20  45.4 / 13.6 / 0.36  84.9 / 15.2 / 0.29   0.500
13     30    74.9 / 15.5 / 0.22  53.2 / 14.7 / 0.18  91.1 / 18.9 / 0.31   0.667
14     42    83.0 / 22.2 / 0.24  63.3 / 16.8 / 0.15  97.2 / 24.1 / 0.34   0.923
15     63    92.5 / 28.1 / 0.27  75.7 / 26.6 / 0.18  104.7 / 29.5 / 0.36  1.386
=====  ====  ==================  ==================  ===================  =========

Budget
------

The levels that fit each position, and those that fit the whole row:

=============  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  ==================================
Distance (um)  Corner  D0     D1     D2     D3     CK     D4     D5     D6     D7     Row    Verdict
=============  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  ==================================
15             tt      3-10   3-10   3-5    3-5    3-4    3-5    3-5    3-10   3-10   3-4    fits
15             ss      4-11   4-11   4-6    4-6    4-6    4-6    4-6    4-11   4-11   4-6    fits
15             ff      2-10   2-10   2-4    2-4    2-4    2-4    2-4    2-10   2-9    2-4    fits
28             tt      6-13   6-13   7      7      7      7      7      6-13   6-13   7      fits
28             ss      11-13  11-13  none   none   none   none   none   11-13  11-13  none   no level inside
28             ff      4-13   4-13   4-6    4-6    4-6    4-6    4-6    4-13   4-12   4-6    fits
43             tt      13-15  13-15  13     13     none   13     13     13-15  13-15  none   no level inside
43             ss      15     15     none   none   none   none   none   15     15     none   no level inside
43             ff      10-15  10-15  10-12  10-13  10-11  10-13  10-12  10-15  10-15  10-11  fits
59             tt      none   none   none   none   none   none   none   none   none   none   level 15 below the trip bound (CK)
59             ss      none   none   none   none   none   none   none   none   none   none   level 15 below the trip bound (CK)
59             ff      14-15  14-15  14-15  14-15  14-15  14-15  14-15  14-15  14-15  14-15  fits
=============  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  ==================================

No level fits the row at 43 um on the typical corner, 59 um on the typical corner, 28 um on the slow corner, 43 um on the slow corner and 59 um on the slow corner.

At 15 um on the typical corner the lowest level that fits is 3 (word 3), where the driver and its shared buffer take 0.105 pJ/bit with a transition every other bit. Level 15 at 43 um takes 1.386 pJ/bit.

The shares of each position at 43 um are below. They are the same at every corner, because coupling_scale moves every mutual inductance together.

========  ====  =====  =========  ==========  ===========
Position  Coil  Group  M / M(D2)  Same group  Other group
========  ====  =====  =========  ==========  ===========
0         D0    A      1.000      0.038       0.151
1         D1    B      1.000      0.037       0.286
2         D2    A      1.000      0.064       0.284
3         D3    B      1.000      0.062       0.299
4         CK    A      1.000      0.069       0.295
5         D4    B      1.000      0.062       0.299
6         D5    A      1.000      0.065       0.285
7         D6    B      1.000      0.038       0.286
8         D7    A      1.000      0.039       0.156
========  ====  =====  =========  ==========  ===========

Assumptions
-----------

- Coils of dies between the two communicating dies and substrate eddy losses are not modelled.
- The driver bench loads the receive coils with 200 ohm to a fixed common mode, the comparator's input bias resistors.
- A lobe narrower than the narrowest width of the sensitivity curve needs more in proportion to its width, and one wider than the widest needs what the widest needs.
