Run time of the stdc bench
==========================

Failure: the stdc bench took 562 to 758 s of CPU a run in the CI run (15 runs), against 360 s a run in the
plan's CPU budget. It is still over that budget.

Where the time goes
-------------------

The bench simulates about 1,100 MOSFETs: 422 in the retime flops, 396 in the 32 arbiters, 92 in the edge
gates, 36 in the taps and shapers and 145 in hs_bias and the two DACs. With the kit's models they make 6,011
circuit equations. ngspice evaluates every device at every Newton iteration, so the run time is the number of
iterations times a fixed cost, and device evaluation is 78% of it.

A hand copy of the CI run's deck of tt sample 1 (with ``SPICE_USERINIT_DIR`` at signoff's start-up file,
schematic) was cut after cycle 3 (150 ns) and run with ``rusage all``. Each figure is for the 150 ns. The
time points of the last three cycles were counted by their place in the 20 ns reference cycle.

.. list-table::
   :header-rows: 1

   * - Run
     - Iterations
     - Accepted / rejected points
     - Analysis (s)
     - Points a cycle at 0 to 3, 3 to 9.9, 9.9 to 12.5 and 12.5 to 20 ns
   * - bench as committed (trtol 1)
     - 10,201
     - 2,067 / 531
     - 68.0
     - 111, 10, 133, 18
   * - default trtol (7)
     - 6,561
     - 1,189 / 133
     - 48.9
     - 53, 8, 85, 10
   * - trtol 1 with ``bypass=1``
     - 10,182
     - 2,062 / 525
     - 68.7
     - not counted
   * - trtol 1, reference, line and select as smooth functions of time (no breakpoints)
     - 9,775
     - 1,762 / 607
     - not comparable (machine loaded)
     - 103, 10, 100, 18

The first 3 ns of a cycle hold the falling refclk and reference edges and the reset of the edge gates, ramps,
arbiters and flops. The window from 9.9 to 12.5 ns holds the rising refclk, select, reference and line edges,
the ramps and the decisions. The two idle stretches (14.4 ns of every 20 ns) take 28 of the 272 points a
cycle, because the step already grows to the 1 ns limit there. A larger step limit, a looser tolerance in the
idle part or fewer saved vectors can therefore save at most about a tenth of the run.

The 16 source corners of each cycle cut the step tenfold and restart at first order, which costs about three
points each. Smooth source edges removed them but the step then overran the edges and was rejected more
often, so the iterations fell by only 4% and the change was not kept. Removing both DACs (vnb has no DC path
to them) gave the same codes in the ff sample 5 probe below, with 14,321 against 14,281 iterations, and would
save about 13% of the device evaluations by count. The bench keeps them because they are part of the bias
environment of the plan. ngspice cannot change trtol during a run (``option`` after ``stop`` left the step
count of the resumed run unchanged), so the tolerance cannot be tightened near the edges alone.

The 21 skews at two frequencies and the four settling cycles fix 47 cycles, and each cycle needs about 270
points at trtol 1. At 6.5 ms an iteration on an idle machine that is about 420 s of CPU for tt sample 1, and
the CI run's 611 s for the same deck shows how much a loaded machine adds. Meeting 360 s in CI needs about
half of the present iterations, which no tolerance that keeps the codes correct gives. Reaching it would need
fewer simulated devices or fewer cycles a run, for example the two frequencies as two runs, which changes the
locked rows' figure names.

Full runs of ``bypass=1``, looser tolerances, gear integration and a larger step limit are compared with the
bench in design note "Simulator settings for the stdc bench". In a paired full run ``bypass=1`` did cut the
CPU time by 20%, but it moved codes, and none of the settings kept every code with a cut of 25%.

Tolerance for the reversals
---------------------------

trtol 0.3 removes the numerical reversals (design note "Converter reversals at ss and ff") and costs about
1.40 times the iterations of trtol 1 (ff sample 5 probe, 20,034 against 14,281). trtol 0.5 costs 1.23 times
but was not accurate enough. The bench stays at trtol 1 and saves only the vectors that it reads. tt sample 1 was rerun in full on hand copies of signoff's deck (same draw, schematic) while
the machine's load average was about 7.

.. list-table::
   :header-rows: 1

   * - Run
     - CPU (s)
     - Gain (code/ps)
     - Reversals
     - Sign threshold (ps)
     - Offset (ps)
   * - CI run, trtol 1
     - 610.7
     - 0.65/0.65
     - 0/0
     - -1/-1
     - 1.7/1.7
   * - hand copy, trtol 0.5
     - 638.6
     - 0.65/0.65
     - 0/0
     - -1/-1
     - 1.7/1.7
   * - hand copy, trtol 0.3
     - 753.5
     - 0.65/0.65
     - 0/0
     - -1/-1
     - 1.7/1.7

Pairs are 400/800 MHz. Against the CI run the codes at trtol 0.5 differ by one at 8 of the 42 points and by
no more, and every sign is the same. At trtol 0.3 they differ at 7 points, by two at -6 ps (800 MHz) and by one
elsewhere, and every sign is the same. The other 14 samples were not rerun in full. On an idle
machine the deck would take about 1.4 times 420 s, near 590 s, so the bench is further from 360 s than
before.

On the core's edges
-------------------

With the driving stages and loads of the design note "Converter on the core's edges" the bench simulates about
1,210 MOSFETs, runs each line frequency from its own operating point with four settling cycles, and sends two
line periods a cycle. It took 347 to 471 s of CPU a run at tt, 326 to 386 s at ss and 438 to 506 s at ff
(``signoff sim signoff/hipspan.toml stdc --corner C -j 2``, commit a19a5e1, two runs at a time while the
machine ran other simulations), so it is still over the plan's 360 s a run on a loaded machine.
