Multiplexer path difference
===========================

The injected edge must leave the multiplexer within 4 ps of where the ring's own edge would have left it,
because the converter compares the two edges at the multiplexer inputs and cannot see a difference that
arises inside the multiplexer. The multiplexer path testbench (``benches/mux_path.sp``, see the design
document) reads it at its real select timing.

A negative figure means that the injected edge leaves earlier than the ring's own edge. Every figure below is
from the schematic without mismatch.

First results
-------------

These runs used ``signoff sim`` on a scratch configuration that added the bench and its two rows. The first
cut ran the same bench on a copy of the cells before the drain switches. Each run took about 4 CPU-minutes
for both frequencies, read from the process table on a loaded machine.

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

Cause
-----

The suspected cause was a reference edge steeper than the line's, because the replica cell is driven by the
full-swing outputs of hs_refbuf. A probe copy of the bench printed the slope of each input difference at its
crossing, and the reference edge was the slower of the two (5.47 against 6.27 V/ns at 800 MHz, 2.12 against
2.35 V/ns at 400 MHz). Edge shape is part of the difference (a second replica cell moved the figures 2.5 and
14 ps later, below), but the slope at the crossing does not explain it.

The larger part comes from the select window. With the drain switches, the unselected reference pair, its
tail and its drains form an island that only leakage ties down. In the probe run at 800 MHz the island's tail
sat at 0.15 V between windows, probably pulled down by the tail current while the window closed. When the
window opens, the island joins the shared tail and the outputs, the shared tail drops from 0.62 to 0.25 V,
the output common mode rises by 0.16 V and the output difference shrinks. The window opens about 275 ps before
the edge at 800 MHz, so the injected edge starts from a disturbed output.

At 400 MHz the window closes about 330 ps after the edge at the multiplexer inputs, which is the
multiplexer's own delay at that frequency, so the hand-over from the reference pair back to the feedback
pair falls on the output crossing. In the dummy-load variant below, the output stalled there for about
100 ps, because the drain switches' sources sit at 1.0 to 1.4 V and neither set conducts while sel and sel_b
pass mid-supply. The 400 MHz figure therefore follows whatever holds the outputs during the hand-over.

Attempts
--------

Every attempt ran the bench, or a probe copy of it that prints the same figures, through ``signoff sim`` on a
scratch configuration at tt (schematic, no mismatch). A probe run took 88 to 132 CPU seconds for both
frequencies on a loaded machine.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Variant
     - 800 MHz (ps)
     - 400 MHz (ps)
     - ring, N = 16 (MHz)
   * - drain switches, as before (base)
     - -9.34
     - -24.78
     - 824.9
   * - base, second replica cell between the replica and the multiplexer
     - -6.85
     - -10.77
     - 825.7
   * - each pair on its own tail, drain switches that send the unselected pair's current into a dummy
       symmetric load
     - +6.53
     - +141.4
     - 812.8
   * - as above, second replica cell
     - +7.34
     - not run
     -
   * - dummy load, select buffered inside hs_mux (50 ps edges), 400 MHz only
     - not run
     - +22.6
     -
   * - as above, final buffer stage with a weak nfet so that the switches make before they break
     - not run
     - +21.6
     -
   * - base, weak bleeds (drains to the outputs, tails to the shared tail, l = 4)
     - -5.33
     - +2.80
     - 806.4
   * - bleeds l = 4, second replica cell
     - -2.25
     - +22.85
     - 807.3
   * - bleeds l = 2
     - +4.83
     - +29.28
     - 814.4
   * - drain bleeds l = 4, tail bleeds l = 2
     - -5.22
     - +3.12
     - 805.9
   * - drain bleeds l = 2, tail bleeds l = 4
     - +4.55
     - +29.15
     - 814.5
   * - reference drain bleeds l = 2, feedback drain bleeds and tail bleeds l = 4
     - +3.49
     - +36.87
     - 810.0
   * - drain bleeds of high-resistance poly (sky130_fd_pr__res_xhigh_po, w = 0.35, l = 35), tail bleeds l = 4
     - +3.48
     - +18.91
     - 820.7
   * - as above, poly l = 70
     - +0.78
     - +10.82
     - 818.8
   * - as above, poly l = 140
     - -4.51
     - -5.55
     - 815.0
   * - as above, poly l = 100 (adopted)
     - -1.50
     - +1.89
     - 817.2

The dummy load removes the island, but it brings the switch dead band into both hand-overs, and at 400 MHz
the output stalled at the close until the feedback pair took over. Faster select edges inside hs_mux
shortened the stall but left the injected edge 22 ps late, because the reference pair had driven the outputs
to a larger swing than the ring reaches. It also costs a second tail current.

Halving the tail bleeds' length moved the figures by 0.3 ps at most. The drain bleeds set them, and their
strength moves both frequencies the same way, the 400 MHz figure about three times as far as the 800 MHz
one. No pfet bleed strength meets both rows, and the second replica cell moves the 400 MHz figure even
further than the 800 MHz one. The pfet bleeds also load the outputs through their gates and slowed the ring
by 2.3% at the same codes. Poly bleeds cost about 1%, and their length moved the two figures in a different
ratio from the pfet's strength, so that l = 100 meets both rows at tt.

Adopted
-------

hs_mux now carries poly drain bleeds (sky130_fd_pr__res_xhigh_po, w = 0.35, l = 100) and nfet tail bleeds
(w = 0.42, l = 4), and keeps one replica cell. The bench with these cells (``signoff sim`` of the bench
``mux_path`` on a scratch configuration whose library points at a copy of the committed cells, schematic, no
mismatch) read:

.. list-table::
   :header-rows: 1

   * - Corner
     - 800 MHz (ps)
     - 400 MHz (ps)
     - pfet bleeds (800, 400)
     - before (800, 400)
     - ring at 800, 400 (MHz)
     - CPU (s)
   * - tt
     - -1.50
     - +1.89
     - -5.33, +2.80
     - -9.34, -24.78
     - 817.2, 372.1
     - 115.4
   * - ss
     - -11.95
     - -6.54
     - -14.41, -9.63
     - -17.33, -16.64
     - 895.0, 427.1
     - 109.7
   * - ff
     - -0.08
     - +4.03
     - -6.84, -8.70
     - -14.2, -25.26
     - 890.2, 478.4
     - 152.7

The figures before are those of the CI run on the same bench. Both rows are met at tt, the 800 MHz row at ff,
and the 400 MHz row is missed at ff by 0.03 ps. At ss both are missed, the injected edge still leaving
earlier.

The line bench without mismatch at tt (``signoff sim signoff/hipspan.toml line --corner tt --samples 0``,
schematic) shows the cost of the bleeds' load. The runs took 648.5 (pfet) and 705.7 (poly) CPU seconds on a
loaded machine. With the poly bleeds fmax is 0.9% lower than before.

========================= ============ ============= =============
Figure                    before       pfet bleeds   poly bleeds
========================= ============ ============= =============
fmin_mhz                  252.6        244.0         247.0
fmax_mhz                  881.5        861.4         873.8
overlap_codes             140.6        143.8         140.3
skew_code_ps_800          3.87         4.34          4.12
skew_code_ps_400          4.64         4.58          4.57
========================= ============ ============= =============

The figures before are those of the design note "Falling reference edge".

Open
----

The rows are still missed at ss, and the 400 MHz row at ff by a hair. The bleeds trim the island's state, and
their effect changes with the corner. The window hand-over at 400 MHz sits on the output crossing, and a
select path whose hand-over does not pass through the switches' dead band (tail steering alone with a
defined unselected tail, or a window that closes later at N = 8) is the next candidate. Neither the loop
bench nor the ring-only run of the falling-edge experiments was repeated with the bleeds.

Bleeds not taken
----------------

In the CI run of commit 4d75d05 the loop bench's first core pre-run at tt sample 1 found no operating point
with the poly and nfet bleeds in hs_mux: dynamic and true gmin stepping and source stepping failed, and the
transient operating point ran 18 CPU-minutes without an end. The same deck (schematic, a hand copy with
``op`` in place of the transient) converges by dynamic gmin stepping with the multiplexer as it was before
the bleeds, and by true gmin stepping with the drain bleeds alone or the tail bleeds alone, but not with
both. The bleeds are therefore out of hs_mux, the loop bench keeps its shunt, and the path
difference rows and the island stay open with the figures of the cell without bleeds.

Multiplexer with a feedback share
---------------------------------

The multiplexer was redrawn for the injection share (design note "Injection share"): 47% of its tail stays
on the feedback pair at all times, the feedback pair's drain switches are held on, and only the reference
pair is cut from the outputs outside the window, with weak holds that give its drains and tail a DC path.
The path difference then moves as below. Every run is the multiplexer path testbench through ``signoff sim``
on a scratch copy of the repository that differs from the committed cells in hs_mux alone (schematic, no
mismatch, 34 to 42 CPU seconds a run on a loaded machine).

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - hs_mux
     - 800 MHz (ps)
     - 400 MHz (ps)
     - corner
   * - feedback share and reference holds (committed)
     - +4.88
     - +56.17
     - tt
   * - the same
     - -12.58
     - +18.99
     - ss
   * - the same
     - +6.87
     - +49.52
     - ff
   * - feedback share without the reference holds
     - +6.18
     - +71.39
     - tt
   * - feedback share, poly drain bleeds (l = 100) and an nfet tail bleed (l = 4) in place of the holds
     - +17.84
     - +128.85
     - tt
   * - committed, reference drain switches on sel through 2.5 kohm of high-resistance poly
     - -0.17
     - +44.86
     - tt
   * - as above, 4.9 kohm
     - -7.96
     - +42.83
     - tt
   * - committed, dummy drains (a w = 16 switch on sel_b and a dummy drain on each output) that load the
       outputs outside the window as the reference pair loads them inside it
     - -8.06
     - +13.75
     - tt

At 400 MHz the injected edge now leaves late at every corner, and at 800 MHz late at tt and ff. In the window both pairs' drains and switches
are on the outputs, while outside it only the feedback pair's are, so the injected edge sees more load than
the ring's own edge. At 400 MHz the window also closes on the output crossing (326.7 ps after the edge at
the multiplexer inputs at tt, against a multiplexer delay of 306 ps), and the output slows while the
steered half of the tail moves back to the feedback pair. The dummy drains balance the load and take the 400
MHz figure to +13.75 ps, but the ring ran 3.3% slower, and the operating point of the injection testbench
at ff sample 1 failed every stepping method and ran ten minutes in ngspice's transient operating point
before it was stopped, so they were not taken. The 2.5 kohm gate delay met the 800 MHz row at tt but raised
the injection share at ss sample 2 to 0.61 (injection testbench, ``--corner ss``), so it was not taken
either. Both rows stay open with the committed cell's figures (section Results of the design note
"Injection share").

The window testbench with this cell (``signoff sim signoff/hipspan.toml mux_path window --corner C -j 2``,
commit 320f60c, schematic, 43 to 53 CPU seconds a run) still meets every window row. The select edges
load fewer gates, because the feedback drain switches no longer hang on sel_b.

.. list-table::
   :header-rows: 1

   * - Corner
     - open, close at 800 MHz (ps)
     - open, close at 400 MHz (ps)
     - count and capture errors
   * - tt
     - 333.1, 299.1
     - 958.0, 297.0
     - 0, 0
   * - ss
     - 235.9, 387.8
     - 862.4, 384.4
     - 0, 0
   * - ff
     - 402.1, 240.2
     - 1027.2, 238.7
     - 0, 0
