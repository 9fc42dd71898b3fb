.. Written by model/link_budget.py, run as: python3 model/link_budget.py -o doc/link_budget.rst --plot doc/coil_coupling.png

Link budget
===========

The budget compares the first lobe of the received doublet with the comparator's trip points for every RX position of the row, every distance and every corner. The first lobe at level 15 is Vp = f x VDD x M / Ltx with f = 0.6, where M already carries the corner's coupling_scale. The coils are the ones of the coil datasheet (TX 1 turn, RX 4 turns, 46 um at 50 um pitch).

At the victim's own edge the coils of its launch group (same group) add to or subtract from its pulse, so Vp x (1 - same) must exceed Vhys + X. While the victim holds, a pulse from either group must stay below Vhys - X, and the two groups arrive half a UI apart. Each share is the sum of the magnitudes of M of the aggressors over the victim's own M, the worst polarity of random data. The ratio of the upper to the lower bound is the voltage window, and a level step of 1.25 needs a window above 1.25.

Vhys is 25 mV and X is 8 mV. Each cell is the worst over the nine positions, and the position that sets it is given in parentheses. A level is listed only when it fits every position.

Assumptions
-----------

- Vp scales with the drive word of the level decode (below), so level L gives Vp x word(L) / 63. This holds while the pulse shape stays the same at every level and is the first cut of the budget.
- Every coil, the clock coil included, is driven at the same level.
- The first-lobe factor f = 0.6 is taken as given. It must be confirmed by the driver bench, and Vp moves in proportion to it.
- Coils of dies between the two communicating dies and substrate eddy losses are not modelled.

Drive words of the levels:

==========  =  =  =  =  =  =  ==  ==  ==  ==  ==  ==  ==  ==  ==
Level       1  2  3  4  5  6  7   8   9   10  11  12  13  14  15
==========  =  =  =  =  =  =  ==  ==  ==  ==  ==  ==  ==  ==  ==
Drive word  2  3  4  5  7  8  11  13  17  21  26  32  40  50  63
==========  =  =  =  =  =  =  ==  ==  ==  ==  ==  ==  ==  ==  ==

Budget
------

=============  ======  ================  ==========  ===========  ==========  ==========  ======  ========  ============
Distance (um)  Corner  Vp level 15 (mV)  Same group  Other group  Lower (mV)  Upper (mV)  Window  Levels    Verdict     
=============  ======  ================  ==========  ===========  ==========  ==========  ======  ========  ============
15             tt      280.4             0.030 (CK)  0.134 (D4)   34.0        126.9       3.73    6 to 11   fits        
15             ss      239.8             0.030 (CK)  0.134 (D4)   34.0        126.9       3.73    7 to 12   fits        
15             ff      323.9             0.030 (CK)  0.134 (D4)   34.0        126.9       3.73    5 to 10   fits        
28             tt      118.8             0.053 (CK)  0.053 (CK)   34.8        320.6       9.20    10 to 15  fits        
28             ss      101.6             0.053 (CK)  0.053 (CK)   34.8        320.6       9.20    11 to 15  fits        
28             ff      137.2             0.053 (CK)  0.053 (CK)   34.8        320.6       9.20    9 to 15   fits        
43             tt      52.5              0.069 (CK)  0.299 (D4)   35.5        56.8        1.60    14 to 15  fits        
43             ss      44.8              0.069 (CK)  0.299 (D4)   35.5        56.8        1.60    14 to 15  fits        
43             ff      60.6              0.069 (CK)  0.299 (D4)   35.5        56.8        1.60    13 to 14  fits        
59             tt      25.6              0.053 (CK)  0.592 (D4)   34.8        28.7        0.82    none      empty window
59             ss      21.8              0.053 (CK)  0.592 (D4)   34.8        28.7        0.82    none      empty window
59             ff      29.5              0.053 (CK)  0.592 (D4)   34.8        28.7        0.82    none      empty window
=============  ======  ================  ==========  ===========  ==========  ==========  ======  ========  ============

No level fits at 59 um on every corner. There the upper bound lies below the lower one, so no drive level can help, and the distance is out of reach with these coils.

Level 15 lies above the upper bound at 15 um on every corner and 43 um on the fast corner, so the level must be trained at each corner and never fixed at full drive.

The shares and bounds of each position at 43 um are below. They are the same at every corner, because coupling_scale moves every mutual inductance together.

========  ====  =====  ==========  ===========  ==========  ==========
Position  Coil  Group  Same group  Other group  Lower (mV)  Upper (mV)
========  ====  =====  ==========  ===========  ==========  ==========
0         D0    A      0.038       0.151        34.3        112.7     
1         D1    B      0.037       0.286        34.3        59.4      
2         D2    A      0.064       0.284        35.3        59.8      
3         D3    B      0.062       0.299        35.2        56.8      
4         CK    A      0.069       0.295        35.5        57.6      
5         D4    B      0.062       0.299        35.2        56.8      
6         D5    A      0.065       0.285        35.3        59.7      
7         D6    B      0.038       0.286        34.3        59.4      
8         D7    A      0.039       0.156        34.3        109.1     
========  ====  =====  ==========  ===========  ==========  ==========

Worst-case offset
-----------------

The case below takes X = 12.6 mV at 43 um, the worst trimmed offset plus 7 sigma of noise, counted as two trim steps of 4.2 mV plus one step of rounding.

=============  ======  ================  ==========  ===========  ==========  ==========  ======  ======  ===============
Distance (um)  Corner  Vp level 15 (mV)  Same group  Other group  Lower (mV)  Upper (mV)  Window  Levels  Verdict        
=============  ======  ================  ==========  ===========  ==========  ==========  ======  ======  ===============
43             tt      52.5              0.069 (CK)  0.299 (D4)   40.4        41.4        1.02    none    no level inside
43             ss      44.8              0.069 (CK)  0.299 (D4)   40.4        41.4        1.02    none    no level inside
43             ff      60.6              0.069 (CK)  0.299 (D4)   40.4        41.4        1.02    none    no level inside
=============  ======  ================  ==========  ===========  ==========  ==========  ======  ======  ===============

On the slow corner no level fits at 43 um with this X. The window there is 1.02, against a level step of 1.25.
