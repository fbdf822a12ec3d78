Multiplexer path difference
===========================

The injected edge must leave the multiplexer within 4 ps of where the ring's own edge would have left it,
because the converter compares the two edges at the multiplexer inputs and cannot see a difference that
arises inside the multiplexer. The multiplexer path testbench (``benches/mux_path.sp``, see the design
document) reads it at its real select timing.

Results
-------

Schematic, tt, no mismatch, ``signoff sim`` on a scratch configuration that adds the bench and its two rows.
The first-cut row ran the same bench on a copy of the cells before the drain switches. Each run took about
4 CPU-minutes for both frequencies, read from the process table on a loaded machine.
A negative figure means that the injected edge leaves earlier than the ring's own edge.

.. list-table::
   :header-rows: 1

   * - hs_mux
     - N = 16, band near 800 MHz
     - N = 8, band near 400 MHz
   * - first cut (steering in the tail only)
     - -14.2 ps (833 MHz, own edge 139.1 ps, input skew +5.4 ps)
     - -16.7 ps (383 MHz, own edge 297.2 ps, input skew +6.8 ps)
   * - with drain switches
     - -9.3 ps (824 MHz, own edge 143.2 ps, input skew +0.7 ps)
     - -24.8 ps (381 MHz, own edge 307.0 ps, input skew -12.9 ps)

The first version of the testbench enabled injection from the start. At N = 8 the ring stopped before
8 ns, and no line edge and no window came after it. The likely mechanism is a window that opened during the
early reference pulse and held the multiplexer on the static reference, so that no line edge came to close
it. Injection is now enabled at 5 ns, after the pulse, and both frequencies ran.

Probable cause
--------------

No run has separated the cause yet. The ring's own edge reaches the feedback pair from a delay cell that is driven by another delay cell, so
its slope is that of the line. The reference edge reaches the reference pair from the replica cell, which is
driven by the CMOS outputs of hs_refbuf, so its edge is steeper than the line's and the reference pair
switches sooner after the crossing. The difference grows at low tail current, where the line's edges are
slowest. The drain switches moved it from -14.2 to -9.3 ps at 800 MHz and from -16.7 to -24.8 ps at 400 MHz. Why the
400 MHz figure grew was not isolated.

Open
----

The row is missed at both frequencies. A second replica stage between hs_refbuf and the multiplexer would
give the reference edge the line's slope, at the cost of one more cell's current in the reference path.
It was not tried.
