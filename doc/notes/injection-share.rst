Injection share
===============

With the code held, each injection should set the ring's phase to the reference edge, whatever the skew
before it. The injection share is the part of the injected skew that the ring keeps into the next cycle:
0 for an ideal injection, 1 for none. The design review asks for at most 0.5 in magnitude at every corner
at 400 and 800 MHz, and the first loop kept -0.19 to -0.47 at tt and ss and -0.83 to -1.15 at ff, where
the transistor loop swung between the converter's rails.

Testbench
---------

The injection testbench (``benches/injection.sp``) holds hs_line at a fixed code with hs_refbuf, the
replica cell and its bias filter, the divider and the core's taps as in hs_core. The band is picked per
corner from the supply so that the ring runs near 800 MHz (N = 16) and near 400 MHz (N = 8). A first run
with the reference held low gives the ring's free period, the reference path's delay and the first replaced
edge. A second run injects one edge on the ring's own edge and gives the skew that the ring keeps at none
injected. The main run then places one reference edge in each of five windows, aimed at +40, -40, 0, +20
and -20 ps of skew at the multiplexer inputs. Each aim misses by the share of the skew before it, and the
skews that are actually injected are read from the waveforms.

hipspan/injection.py fits the free-running line edges (``fb_p`` against ``fb_n``) of each interval between
windows with one period for the whole run, leaving out the three edges after each window and up to three
after the start. The train before a window, extrapolated to the reference edge, gives the skew injected (the ring's
own edge less the reference edge, so a late ring is positive). The train after it, extrapolated back to the
same edge, gives the skew kept. The slope of kept against injected is ``share_800`` and ``share_400``, the
kept skew at zero is ``offset_ps``, and ``fit_residual_ps`` is the largest distance of a fitted edge from its
train. A run of both frequencies took 105 to 152 CPU seconds (``cpu_s``) on a loaded machine.

Mechanism
---------

Every experiment below ran the testbench at ff at 800 MHz (band 44) without mismatch, with signoff's
header and start-up file, one cell or divider variant at a time. The base is the multiplexer of the first
loop (drain switches on both pairs, the whole tail steered).

.. list-table::
   :header-rows: 1
   :widths: 50 12 12 26

   * - Variant
     - share_800
     - offset (ps)
     - note
   * - base
     - -0.995
     - -28.5
     - mux delay of the injected edge 122 ps at +36 ps of skew, 141 ps at -72 ps, 140.5 ps free running
   * - window closed 222 ps later (an AND of the divider's clock with a delayed copy ahead of the select
       drivers), the open moved 50 ps later by the same gates
     - -0.853
     - -35.6
     - the close is a small part
   * - pull-ups on the reference pair's drains and a pull-down on its tail while deselected
     - -1.014
     - -43.6
     - the island's charge is a small part
   * - pull-ups on the drains only
     - -0.828
     - +45.1
     -
   * - feedback pair keeps 25% of the tail in the window, pull-ups and pull-down as above
     - -0.439
     - -9.1
     -
   * - as above, 40%
     - -0.225
     - -7.1
     -

The line edges after each injection show where the skew is lost. At +36 ps of skew the first falling edge
at the multiplexer's feedback inputs came 42 ps early against the reference edge plus half a period, the
next rising edge 65 ps early and the ones after it 74 ps early. At -72 ps they came 30, 37 and 40 ps late.
So the injected edge is displaced further in each stage, mostly in the first pass through the line, and
the line settles within three periods.

The cause is the memory of every ring stage at slow edges. At the band that reaches 800 MHz at ff, the
multiplexer's output has not settled half a period after its last edge (0.33 V of differential at the window
open, 0.55 to 0.67 V at the reference edge), so an edge that starts earlier starts from a smaller
differential and crosses sooner. The multiplexer's delay changed by about 0.17 ps for each ps of skew, and
each delay cell by about 0.1 ps. The injected edge arrives displaced against every stage's last edge, so
each stage adds its share to the displacement, and the ring comes out of the line with about twice the
skew removed. A linear model of five stages with these figures, in which each stage's delay moves by its
share of the displacement between its input and its own previous edge, gives a share of -1.0, as measured.
The same model gives -0.67 for a multiplexer without memory, so a faster multiplexer alone does not meet
the row at ff. The window close and the island's charge move the share by 0.15 at most.

The cells' memory is set by their tail current against their load, which the bias and the bands set. It
is largest at low bands, which is why ff (band 44 for 800 MHz, band 0 for 400 MHz) is the worst corner.

Fix
---

hs_mux now keeps 47% of its tail on the feedback pair at all times, and steers only the other 53% between
the pairs. In the window both pairs drive the outputs, so the injected edge lands between the reference edge
and the ring's own edge. That pulls the result toward the ring's own phase by the feedback share, which
the line's memory then pushes back past the reference edge. With a share w kept on the feedback pair and a
line that multiplies a displacement by G, the ring keeps 1 - G (1 - w). G is 1.2 to 2.6 over the corners of
the first loop, and w = 0.47 centres that range within about +-0.4.

Because the feedback pair never leaves the outputs, its drain switches are held on and only the reference
pair forms an island outside the window. Weak pfets (W = 0.42, L = 1, gate on sel) hold its drains and an
nfet (W = 0.42, gate on sel_b) holds its tail, so the island has a DC path and is set the way its input sets
it. The reference drain switches take sel through about 2.5 kohm of high-resistance poly, so that at the
close the reference pair gives up its tail current before its drains are cut (see the design note
"Multiplexer path difference").

Attempts
--------

The first cut of the fix also put about 2.5 kohm of high-resistance poly in front of the reference drain
switches' gates, so that they opened after the steering at the close (design note "Multiplexer path
difference"). It met the share at ff and tt, but ss sample 2 kept 0.609 at 800 MHz (0.090 in sample 1),
so the gate delay was taken out. Feedback shares of 25% and 40% (table above) were tried at ff alone,
where the share is most negative, and 47% was chosen to centre the corners.

Results
-------

``signoff sim signoff/hipspan.toml injection --corner C -j 2`` on commit 320f60c (schematic, samples 1 and
2). The first loop's figures at ff come from the same testbench on the base multiplexer (an earlier
version with six injections, no start-up edges left out), and those at tt and ss from the committed testbench on a scratch
copy of the repository that differs in hs_mux alone. The base misses the 400 MHz row at tt sample 1 (-1.093) and tt sample 2
(-0.679) as well as both rows at ff.

.. list-table::
   :header-rows: 1

   * - Corner, sample
     - share_800, first loop
     - share_800
     - share_400, first loop
     - share_400
     - offset_ps_800
     - offset_ps_400
     - ring at 800, 400 (MHz)
     - CPU (s)
   * - ff, 1
     - -1.050
     - -0.173
     - -1.571
     - -0.052
     - -7.66
     - 186.79
     - 811.6, 362.1
     - 152.0
   * - ff, 2
     - -0.881
     - -0.044
     - -1.136
     - -0.255
     - -10.06
     - 136.31
     - 843.7, 385.4
     - 139.6
   * - tt, 1
     - -0.294
     - 0.280
     - -1.093
     - -0.159
     - 1.76
     - 59.58
     - 775.9, 384.5
     - 130.4
   * - tt, 2
     - -0.247
     - 0.334
     - -0.679
     - 0.123
     - 1.95
     - 33.12
     - 855.9, 433.9
     - 119.5
   * - ss, 1
     - -0.373
     - 0.242
     - -0.497
     - 0.222
     - -2.13
     - 52.29
     - 798.0, 374.0
     - 111.1
   * - ss, 2
     - -0.440
     - 0.158
     - -0.282
     - 0.307
     - -6.89
     - 33.13
     - 867.3, 425.5
     - 104.7

Both rows are met at every corner and sample. The offset is the skew that the ring keeps after an
injection on its own edge, which the loop must cancel with a code, so it shows up in the replaced cycle.
At 800 MHz it is -10 to +2 ps. At 400 MHz it is 33 to 187 ps and comes from the injected edge's longer
path through the multiplexer in the window (design note "Multiplexer path difference"), most at ff, whose
band 0 runs at 362 to 385 MHz.

In the loop
-----------

The loop bench at ff sample 1 on commit 320f60c (``signoff sim signoff/hipspan.toml loop --corner ff
--samples 2 -j 1``, sample 2 stopped before its pre-runs ended, schematic, 2,289 CPU seconds for sample 1)
no longer swings. The held pre-runs settled (skews 82.9, -25.2, -11.8, -11.5, -9.7 ps at code 154 and 82.8,
0.0, 9.6, 10.8, 11.4 ps at code 146), where the first loop's swung with ratios of -1.15 and -1.02. The
transistor run read popcounts 0, 31, 2, 13, 15, 14, 14, 14, 15 and 14, so it met no rail after the first
correction, and the skew settled at -17.5 to -19.3 ps, the converter's mid scale in the core.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff sample 1
   * - locked (settling run), lock code
     - 1, 151
   * - count_errors, sign_errors
     - 0, 0
   * - start_code_moves, saturated_cycles
     - 0, 0
   * - dj_ps
     - 25.92 (replaced cycle +20.6 to +21.4 ps from the median)
   * - period_dev_ps
     - 4.49
   * - bias_move_mv
     - 0.271
   * - step_error_pct
     - 12.90
   * - power_mw
     - 9.037

The loop's transistor decks ran without the 10 Gohm shunt in that run, and every operating point converged
by true gmin stepping. On the merged netlists with the bias of the range budget they did not converge at ff,
and the shunt is back (design note "Operating point of the injection testbench and the core at ff").
