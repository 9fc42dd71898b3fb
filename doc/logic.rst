Training logic
==============

The SystemVerilog logic is not built yet. This page holds the rules that it must follow when it is, so
that its bench and rows can be written against them. The modules, steps and registers are those of the
slice architecture.

Checker
-------

The PRBS7 and PRBS31 checkers are self-synchronising, so a lane stuck at 0 would read error-free and a
lane stuck at 1 would read as the inverted pattern. The checker therefore counts an error for every
received bit that ends a run of 7 (PRBS7) or 31 (PRBS31) equal bits after polarity correction, since
neither pattern holds a longer run of zeros than 6 or 30. The logic bench must hold a stuck-low and a
stuck-high lane, and both must fail the data step and raise the level.

Training result
---------------

The model bench reports a lane's training figures only for a run that ended with done set, fail clear,
and every lane's received bits equal to those sent at the final settings. Any other run reports level 0
and a clock count above 4,000, so that the training and level rows are missed and not passed by a
time-out.

Word alignment
--------------

The clock dividers have no reset, so the byte boundary at the demultiplexer and the packing of two bytes
into a word are arbitrary at each start. After the centre step, every lane sends a unique framing word.
The receiver sets each lane's bit-slip and word delay from it, so that words arrive as sent and aligned
across the lanes, and the step fails with its own cause on a time-out. The slip and delay are held in the
register block. The logic bench must check non-PRBS words on all lanes from random divider states.
