Run time of the stdc bench
==========================

Failure: the stdc bench took 474 to 696 s of CPU a run in the CI run of commit 9666f5e (15 runs, a clean
clone run with ``.ci/run``), against 360 s a run in the plan's CPU budget, and 562 to 758 s in an earlier CI
run. Since its sweep steps 4 ps beyond 10 ps (section "Sweep steps") it took @TTCPU@ s at tt and @FFCPU@ s at
ff in runs beside other simulations, and it has not been run in CI.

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

Sweep steps
-----------

The sweep steps 2 ps from -10 to +10 ps and 4 ps beyond: -21, -18 and -14 ps, the eleven points from -10 to
+10 ps, and 14, 18 and 21 ps. That is 17 points a line frequency against 21. The end points stay 1 ps outside
+-20 ps, so that the measured tap skews still span the range of converter_gain, and the points at 18 and
21 ps, between which the gain reads the code at +-20 ps, are those of the 2 ps sweep.

The steps are centred on zero skew, not on the converter's own middle, which lies at -21.7 to 12.1 ps on the
core's edges:

* converter_offset and sign_polarity set their limits on the skew axis, at +-6 ps and from +-10 ps. With the
  fine steps on zero skew the offset is interpolated over 2 ps wherever it can pass, and the 10 ps points
  stay on the grid. An offset that lies in the 4 ps steps misses its row by at least 4 ps, so the coarser
  interpolation there cannot change the verdict.
* A sign that turns once, beyond 10 ps, is wrong at the 10 ps point, so sign_polarity gives the same verdict
  as over 2 ps steps. Only the count of wrong signs falls.
* The converter's middle is known only once its codes are in. Finding it in the same run takes cycles of
  search before the sweep, or a stop and a new line waveform at every point, which costs what the coarser
  steps save, and it puts every sample and frequency on a grid of its own.

Two things are judged more coarsely than before. converter_monotonic sees a reversal beyond 10 ps only across
4 ps, and where the converter's middle lies more than 10 ps from zero (tt and ff sample 2 at 400 MHz, ss
sample 1 at 800 MHz in the CI rehearsal of 6461f47) its steepest part falls in the 4 ps steps. A 10 ps point
whose tap skew reads under 10 ps is not judged for its sign, and the first judged point is then 14 ps instead
of 12 ps (tt sample 2 at 800 MHz read -9.44 ps at its -10 ps point).

hipspan/measure.py takes every figure against the measured tap skews and interpolates between neighbouring
points, so it accepts uneven steps unchanged. Its tests now cover the deck's sweep: a known slope and centre,
also inside the 4 ps steps, a reversal and a sign threshold in the 4 ps steps, sweeps that stop short of
+-20 ps, and garbled sweeps.

Where the time goes now
~~~~~~~~~~~~~~~~~~~~~~~

The CPU of the run of tt sample 3 before the change (below) was read from /proc every 2 s and tied to the
lines that the deck prints:

.. list-table::
   :header-rows: 1

   * - Part
     - CPU (s)
   * - netlist, parameters and the 400 MHz operating point
     - 7
   * - 400 MHz, 0 to 75 ns (lead-in, settling cycles -3 to -1, both calibration stops)
     - 37
   * - 400 MHz, 21 skew points
     - 198 (9.1 a cycle)
   * - 800 MHz operating point
     - 2
   * - 800 MHz, 0 to 75 ns
     - 37
   * - 800 MHz, 21 skew points
     - 161 (7.4 a cycle)
   * - codes, tap files and figures
     - under 1

The operating points and the post-processing take about 2% of the run. A settling, calibration or skew cycle
costs about the same, and a calibration stop adds nothing, because the transient resumes where it stopped.
The run time therefore follows the simulated cycles. With 17 points each frequency runs 430.3 ns instead of
510.3 ns, 15.7% less. A hand run of signoff's deck of tt sample 1 after the change with ``rusage all`` read
92,673 transient iterations, 17,268 accepted and 6,053 rejected time points, about 2,150 iterations and 400
accepted points a cycle, and device evaluation 251 of 344 s of analysis. The step limit, trtol and the other
tolerances were left as they are, since design note "Simulator settings for the stdc bench" found none that
keeps every code with a useful cut.

Settling cycles
~~~~~~~~~~~~~~~

Three settling cycles instead of four would have saved one more cycle a frequency (commit 263aad0, tt
samples 1 and 2, ``signoff sim signoff/hipspan.toml stdc --corner tt -j 2``, stopped after two samples,
331.3 and 326.1 s). Both samples then moved codes at the first points: at 800 MHz sample 2 read 3 against 5
at -21 ps at the same tap skew, so its gain rose from 0.640 to 0.670 code/ps, and at 400 MHz its first point
lay 2.23 ps from its skew against 1.19 ps. vnb keeps 0.62 of its remaining step each cycle (design note
"Converter common-path offset"), so the first points of a shorter settle see another slew bias. The bench
keeps four.

Before and after
~~~~~~~~~~~~~~~~

``signoff sim signoff/hipspan.toml stdc --corner tt -j 2`` on commit d1bdfba (before) and on commit c9373cd
(after), extracted ring cells, the other blocks as schematics, the same five mismatch draws. Pairs are
400/800 MHz. Both runs ran beside four other workers' simulations: the load average rose from 0.4 to 7
during the first and stayed at 7 to 12 during the second.

.. list-table::
   :header-rows: 1

   * - Sample
     - Run
     - Gain (code/ps)
     - Reversals
     - Sign errors
     - Sign threshold (ps)
     - Offset (ps)
     - Tap skew error (ps)
     - CPU (s)
   * - 1
     - before
     - 0.690/0.685
     - 0/0
     - 0/0
     - -4.8/5.2
     - -1.31/7.22
     - 1.19/0.96
     - 539.1
   * - 1
     - after
     - 0.690/0.685
     - 0/0
     - 0/0
     - -4.8/5.2
     - -1.32/7.22
     - 1.17/0.77
     - 335.1
   * - 2
     - before
     - 0.328/0.640
     - 0/0
     - 6/0
     - -23.5/-6.6
     - -21.73/-5.28
     - 1.19/1.12
     - 528.9
   * - 2
     - after
     - 0.337/0.640
     - 0/0
     - 4/0
     - -24.6/-6.6
     - -21.57/-5.28
     - 1.72/1.12
     - 333.6
   * - 3
     - before
     - 0.701/0.763
     - 0/0
     - 0/0
     - -3.1/3.0
     - -5.38/0.96
     - 1.36/1.38
     - 443.1
   * - 3
     - after
     - 0.701/0.763
     - 0/0
     - 0/0
     - -3.1/3.0
     - -5.39/0.97
     - 1.39/1.38
     - 316.9
   * - 4
     - before
     - 0.725/0.735
     - 0/0
     - 0/0
     - 8.7/9.3
     - 7.53/8.01
     - 0.98/1.26
     - 456.8
   * - 4
     - after
     - 0.716/0.735
     - 0/0
     - 0/0
     - 8.7/9.3
     - 7.52/8.01
     - 0.98/1.19
     - 327.5
   * - 5
     - before
     - 0.685/0.650
     - 0/0
     - 0/1
     - 7.3/11.9
     - 3.63/8.13
     - 0.82/1.07
     - 411.3
   * - 5
     - after
     - 0.686/0.650
     - 0/0
     - 0/1
     - 7.3/12.8
     - 3.64/8.13
     - 0.73/1.07
     - 392.1

Every verdict is the same. Of the 170 codes at the skews that both sweeps hold, 163 are equal and 7 differ by
one (tt samples 2, 4 and 5 at 400 MHz), which is the step error of trtol 1 (a full run at trtol 0.5 moved 8
of 42 codes by one). The gain moved by at most 0.009 code/ps (tt sample 2 at 400 MHz, 0.328 to 0.337, whose
code sits at 31 from -4 ps on, and tt sample 4 at 400 MHz, 0.725 to 0.716), the offset by at most 0.16 ps,
and the sign threshold only where it lies in the 4 ps steps or beyond the sweep. Sample 2 reads 4 wrong signs at 400 MHz against 6,
because fewer points lie beyond 10 ps. The largest tap skew error rose from 1.38 to 1.72 ps (tt sample 2 at
400 MHz, first point), still within the 4 ps that voids a frequency.

The CPU fell from 411.3 to 539.1 s a run to 316.9 to 392.1 s, more than the 15.7% of simulated time because
the machine's load differed between the runs. Sample 5 ran beside a hand run of the same deck and read
392.1 s, over the plan's 360 s. @FF@
