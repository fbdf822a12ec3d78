Injection share
===============

With the code held, each injection should set the ring's phase to the reference edge, whatever the skew
before it. The injection share is the part of the injected skew that the ring keeps into the next cycle:
0 for an ideal injection, 1 for none. The design review asks for at most 0.5 in magnitude at every corner
at 400 and 800 MHz, and the first loop kept -0.19 to -0.47 at tt and ss and -0.83 to -1.15 at ff, where
the transistor loop swung between the converter's rails.

Testbench
---------

The injection testbench (``benches/injection.sp``, design document section "Injection testbench") holds
hs_line with hs_refbuf, the replica cell and its bias filter, the divider and the core's taps as in hs_core,
at the loop's lock point for N = 16 and N = 8. Its own short probe finds the band that hs_band_search would
pick at fine code 128 and the fine code at which the free-running line runs at N times 50 MHz, as described
under "At the loop's lock point" below. Until then the band was picked per corner from the supply voltage, so
a crossing such as ff at 1.71 V would have run the slow corner's bands, and the fine code was held at 128.

A free run with the reference held low gives the ring's free period, the reference path's delay and the
ring's own edge at the first window. An aiming run injects on that edge and about 60 ps early in the next
window. The main run then places one reference edge in each of five windows, aimed at +40, -40, 0, +20 and
-20 ps of skew at the multiplexer inputs, each placed with the share and offset of the aiming run so that the
skew that the last injection leaves behind is allowed for. The skews actually injected are read from the
waveforms.

hipspan/injection.py fits the free-running line edges (``fb_p`` against ``fb_n``) of each interval between
windows with one period for the whole run, leaving out the three edges after each window and up to three
after the start. The train before a window, extrapolated to the reference edge, gives the skew injected (the
ring's own edge less the reference edge, so a late ring is positive). The train after it, extrapolated back
to the same edge, gives the skew kept. The slope of kept against injected is ``share_800`` and ``share_400``,
the kept skew at zero is ``offset_ps``, and ``fit_residual_ps`` is the largest distance of a fitted edge from
its train.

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

Results in fixed bands
----------------------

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

At the loop's lock point
------------------------

The share depends on the band, and the loop locks where hs_logic puts it, not in a band chosen for the
corner. The testbench therefore finds the lock point itself before it injects. Short free runs of the line
with the window shut (1.5 ns after the operating point, then 3.5 cycles of the target, two crossing intervals
or more) give its frequency at a code. The band search follows hs_band_search at fine code 128: bands 32, then
16 or 48 and so on over six bits, each kept while the line makes fewer than 32 N cycles in 32 reference
cycles (the count taken at its floor, a tie read as too fast), then the nearer in count of the last band kept
and the one above it, an equal distance keeping the lower band. Two more runs in that band, at fine code 176
or 80 toward the target and then at the secant's code, give the lock code by the secant through the last two.
The bench holds the nearest code. The probes are written to ``probes.txt``, and the post script replays the
rule over them and fails the run if it gives another band or code, so the rule in the deck is checked by the
tested Python on every run. The corner is never told from the supply or the temperature.

Three faults of the fixed-band version were found while the bench was rebuilt:

* The own edge at the first window was taken as the line edge after the window opened, but the open already
  moves that edge (by 12 ps at tt and 400 MHz, where the open lands 870 ps before it). The period from that
  edge was 0.85 ps long, which placed each later edge about 7 ps off. The own edge is now the free-running
  train carried on from its last edge before the open.
* The first reference pulse, right after the operating point, is slower through the reference path than the
  later ones (15 ps at tt and 400 MHz), so the first injection of the main run landed 15 to 18 ps off its aim.
  The path delay is now taken from the first aiming injection.
* Each aim missed by the share of the skew before it, so the skews actually injected spanned less than the
  aims (for example -29 to +40 ps for a share of 0.38). The aiming run's share and offset now place every
  edge, and the injected skews land within about 4 ps of +40, -40, 0, +20 and -20 ps (within 7 ps at ss
  and 800 MHz for the 0 ps aim).

The divider's first count after the operating point can be up to 16 cycles long, so at N = 8 the first window
after injection is enabled can come about 40 ns in (37.4 ns at tt without mismatch). The free run lasts 1.05
times the later of 16 cycles and 12.1 ns plus N cycles, plus two cycles.

Time step
~~~~~~~~~

Each run uses the same step, so that the probes, the free run and the injections see the same ring. The step
was chosen on tt without mismatch (extracted ring, the deck of commit e9cbec4 through ``signoff sim ...
injection --corner tt --samples 0``, and the same generated deck with only its step changed, run by ngspice in
a scratch folder on this machine).

.. list-table::
   :header-rows: 1

   * - Steps a cycle
     - Band, code at 800 MHz
     - share_800
     - offset_ps_800
     - Band, code at 400 MHz
     - share_400
     - offset_ps_400
   * - 50
     - 44, 129
     - 0.371
     - 0.89
     - 11, 104
     - 0.125
     - 109.04
   * - 100
     - 44, 107
     - 0.354
     - 1.17
     - 11, 89
     - 0.238
     - 116.58
   * - 200 (400 MHz only)
     -
     -
     -
     - 11, 84
     - 0.256
     - 118.88

At 400 MHz 50 steps a cycle read the share 0.11 lower and scattered the kept skews by 3 to 5 ps about their
line, and the line ran about 0.4% slow, which moved the lock code by 20 codes. The bench takes 25 ps at both
frequencies: 50 steps a cycle at 800 MHz, which is the loop bench's step in its transistor runs (0.017 from
100 steps in the share, 22 codes in the lock code), and 100 at 400 MHz (0.018 from 200 steps, 4 codes).

Results
~~~~~~~

``signoff sim signoff/hipspan.toml injection --corner C -j 1`` at tt, ss and ff, one corner at a time, on the
deck of commit d1c3887 (extracted ring, samples 1 and 2, hs_mux and the ring unchanged). ss and ff ran on
commit 47d3c5e, which changes only documents and row descriptions. The ring figures are the free
run at the held codes. The CPU is the deck's whole run (``cpu_s``) with the machine loaded by other
simulations.

.. list-table::
   :header-rows: 1

   * - Corner, sample
     - Band, code at 800 MHz
     - Ring at 800 (MHz)
     - share_800
     - offset_ps_800
     - Band, code at 400 MHz
     - Ring at 400 (MHz)
     - share_400
     - offset_ps_400
     - CPU (s)
   * - tt, 1
     - 45, 163
     - 799.70
     - 0.358
     - -0.46
     - 11, 156
     - 400.04
     - 0.089
     - 98.67
     - 215.4
   * - tt, 2
     - 43, 159
     - 799.61
     - 0.388
     - -2.50
     - 10, 176
     - 400.09
     - 0.162
     - 99.59
     - 226.7
   * - ss, 1
     - 37, 135
     - 799.20
     - 0.095
     - -9.12
     - 7, 82
     - 400.11
     - 0.207
     - 68.54
     - 199.0
   * - ss, 2
     - 35, 161
     - 799.25
     - 0.129
     - -12.95
     - 6, 113
     - 400.05
     - 0.200
     - 63.97
     - 210.0
   * - ff, 1
     - 40, 121
     - 800.51
     - 0.025
     - -20.08
     - 6, 95
     - 400.64
     - 0.083
     - 136.09
     - 309.0
   * - ff, 2
     - 39, 140
     - 800.59
     - 0.096
     - -22.05
     - 6, 98
     - 400.40
     - 0.158
     - 131.22
     - 322.9

Both rows are met in every sample at the lock point, from 0.025 to 0.388 at 800 MHz and from 0.083 to 0.207
at 400 MHz. The injected skews spanned -39.5 to +42.8 ps at 800 MHz, and -39.2 to +39.2 ps at 400 MHz at tt and ss. At ff
the aiming run read a negative share at 400 MHz (-0.158 and -0.079 against 0.083 and 0.158 fitted), so the 0 ps
aim landed at -15.5 and -15.8 ps there, and the spans were -32.7 to +38.0 and -33.6 to +38.8 ps.

The offset at 400 MHz, the skew that the ring keeps when the reference is injected on its own edge, is 98.7 and
99.6 ps at tt, 68.5 and 64.0 ps at ss and 136.1 and 131.2 ps at ff, so the ring comes out of the window later
than the reference edge. At 800 MHz it is -0.5 and -2.5 ps at tt, -9.1 and -13.0 ps at ss and -20.1 and -22.1 ps at ff.

The short probes and the longer free run do not read the line quite alike. At the held codes the free run
ran 0.51 and 0.59 MHz fast at 800 MHz and 0.64 and 0.40 MHz fast at 400 MHz at ff, about 4 to 6 fine codes,
0.30 to 0.80 MHz slow at 800 MHz at tt and ss, and 0.04 to 0.11 MHz fast at 400 MHz at tt and ss.

The loop bench's held pre-runs at tt sample 2 read ratios of 0.52 and 0.83 a cycle, and this bench's tt
sample 2 keeps 0.388 in band 43 at fine code 159. The two benches differ in what is held (the whole core with
the converter there, the line with its taps here) and in how the share is read (successive held cycles
there, one injection and the settled train after it here), so the figures are not directly comparable, and
the cause of the slow settling in the loop bench is not found here.

Every run is over the plan's 3 CPU-minutes (pending row injection_time). The fixed-band version took 254.1 s
at tt without mismatch on the same machine (commit d1bdfba), and this version with 50 steps a cycle at both
frequencies took 188.6 s (commit e9cbec4). The final version at 25 ps was not run without mismatch.
