Run time of the stdc bench
==========================

Failure: the stdc bench took 474 to 696 s of CPU a run in the CI run of commit 9666f5e (15 runs, a clean
clone run with ``.ci/run``), against 360 s a run in the plan's CPU budget, and 562 to 758 s in an earlier CI
run. Since its sweep steps 4 ps beyond 11 ps (section "Sweep steps") it took 324.9 to 350.6 s at tt and 357.1
to 440.9 s at ff in runs beside other simulations, over the budget in four of the five ff runs. It has not
been run in CI or at ss since.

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

The sweep steps 2 ps within 11 ps of zero skew and 4 ps beyond: -21, -19 and -15 ps, the twelve odd points
from -11 to +11 ps, and 15, 19 and 21 ps. That is 18 points a line frequency against 21. The tap skews lie
up to 0.8 ps nearer zero than their points near +-10 ps (design note "Converter on the core's edges"), so the
points that the rows need sit 1 ps outside their limits: the end points at +-21 ps, so that the measured
skews span the +-20 ps of converter_gain, and the points at +-11 ps, so that a point near 10 ps still reads at
least 10 ps and is judged by sign_polarity.

The steps are centred on zero skew, not on the converter's own middle, which lies at -21.7 to 12.1 ps on the
core's edges:

* converter_offset and sign_polarity set their limits on the skew axis, at +-6 ps and from +-10 ps. With the
  fine steps on zero skew the offset is interpolated over 2 ps wherever it can pass, and the first points
  beyond +-10 ps are 2 ps from the last points inside. An offset that lies in the 4 ps steps misses its row
  by more than 5 ps, so the coarser interpolation there cannot change the verdict.
* The converter's middle is known only once its codes are in. Finding it in the same run takes cycles of
  search before the sweep, or a stop and a new line waveform at every point, which costs what the coarser
  steps save, and it puts every sample and frequency on a grid of its own.

converter_monotonic sees a reversal beyond 11 ps only across 4 ps. Where the converter's middle lies more
than 11 ps from zero (for example tt sample 2 at 400 MHz, at -21.7 ps, and ss sample 1 at 800 MHz, at
12.1 ps in the CI rehearsal of 6461f47), its steepest part falls in the 4 ps steps.

The first cut (commit 263aad0) stepped 2 ps from -10 to +10 ps, with 14, 18 and 21 ps beyond, 17 points. Its
points at +-10 ps read under 10 ps at the taps in 11 of 28 cases at tt and ff (-9.23 to -9.99 and 9.40 to
9.86 ps), and sign_polarity then judged nothing nearer than 14 ps. At ff sample 2 and 800 MHz the point at
-9.96 ps carried a wrong sign that no point judged, so the sample read no wrong sign there against one in
the CI rehearsal. The odd grid costs one more cycle a frequency.

hipspan/measure.py takes every figure against the measured tap skews and interpolates between neighbouring
points, so it accepts uneven steps unchanged. Its tests now cover the deck's sweep: a known slope and centre,
also inside the 4 ps steps, a reversal and a sign threshold in the 4 ps steps, the points at +-9 ps left
unjudged, sweeps that stop short of +-20 ps, and garbled sweeps.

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
The run time therefore follows the simulated cycles. With 18 points each frequency runs 450.3 ns instead of
510.3 ns, 11.8% less. A hand run of signoff's deck of tt sample 1 with 17 points and ``rusage all`` read
92,673 transient iterations, 17,268 accepted and 6,053 rejected time points, about 2,150 iterations and 400
accepted points a cycle, with device evaluation 251 of 344 s of analysis. The step limit, trtol and
the other tolerances were left as they are, since design note "Simulator settings for the stdc bench" found
none that keeps every code with a useful cut.

Settling cycles
~~~~~~~~~~~~~~~

Three settling cycles instead of four would have saved one more cycle a frequency (commit 263aad0, 17
points, tt samples 1 and 2, ``signoff sim signoff/hipspan.toml stdc --corner tt -j 2``, stopped after two
samples, 331.3 and 326.1 s). Sample 2 then moved codes at its first points. At 800 MHz it read 3 against 5
at -21 ps at the same tap skew, so its gain rose from 0.640 to 0.670 code/ps, and at 400 MHz its
first point lay 2.23 ps from its skew against 1.19 ps. With four settling cycles (commit c9373cd, the same
17 points) the codes of samples 1 and 2 were those of the 21-point sweep at every shared skew but three, each
by one code. vnb keeps 0.62 of its remaining step each cycle (design note "Converter common-path offset"), so
the first points of a shorter settle see another slew bias. The bench keeps four.

Before and after
~~~~~~~~~~~~~~~~

``signoff sim signoff/hipspan.toml stdc --corner tt -j 2`` on commit d1bdfba (before) and on commit d973007
(after), extracted ring cells, the other blocks as schematics, the same five mismatch draws. Pairs are
400/800 MHz. The runs shared the machine with other simulations. Its load average rose from 0.4 to 7 during
the 21-point run, stayed at 7 to 12 during the 17-point run (commit c9373cd) and fell from 10 to 1.4 during
the 18-point run.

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
     - 21 points
     - 0.690/0.685
     - 0/0
     - 0/0
     - -4.8/5.2
     - -1.31/7.22
     - 1.19/0.96
     - 539.1
   * - 1
     - 17 points
     - 0.690/0.685
     - 0/0
     - 0/0
     - -4.8/5.2
     - -1.32/7.22
     - 1.17/0.77
     - 335.1
   * - 1
     - 18 points
     - 0.680/0.676
     - 0/0
     - 0/0
     - -3.9/4.0
     - -1.77/7.94
     - 1.33/0.90
     - 350.6
   * - 2
     - 21 points
     - 0.328/0.640
     - 0/0
     - 6/0
     - -23.5/-6.6
     - -21.73/-5.28
     - 1.19/1.12
     - 528.9
   * - 2
     - 17 points
     - 0.337/0.640
     - 0/0
     - 4/0
     - -24.6/-6.6
     - -21.57/-5.28
     - 1.72/1.12
     - 333.6
   * - 2
     - 18 points
     - 0.316/0.635
     - 0/0
     - 4/0
     - -24.3/-7.5
     - -21.79/-5.77
     - 1.72/1.12
     - 342.8
   * - 3
     - 21 points
     - 0.701/0.763
     - 0/0
     - 0/0
     - -3.1/3.0
     - -5.38/0.96
     - 1.36/1.38
     - 443.1
   * - 3
     - 17 points
     - 0.701/0.763
     - 0/0
     - 0/0
     - -3.1/3.0
     - -5.39/0.97
     - 1.39/1.38
     - 316.9
   * - 3
     - 18 points
     - 0.689/0.758
     - 0/0
     - 0/0
     - -2.3/3.8
     - -6.07/1.73
     - 1.42/0.89
     - 348.0
   * - 4
     - 21 points
     - 0.725/0.735
     - 0/0
     - 0/0
     - 8.7/9.3
     - 7.53/8.01
     - 0.98/1.26
     - 456.8
   * - 4
     - 17 points
     - 0.716/0.735
     - 0/0
     - 0/0
     - 8.7/9.3
     - 7.52/8.01
     - 0.98/1.19
     - 327.5
   * - 4
     - 18 points
     - 0.736/0.724
     - 0/0
     - 0/0
     - 9.8/10.5
     - 6.72/7.18
     - 1.01/1.07
     - 324.9
   * - 5
     - 21 points
     - 0.685/0.650
     - 0/0
     - 0/1
     - 7.3/11.9
     - 3.63/8.13
     - 0.82/1.07
     - 411.3
   * - 5
     - 17 points
     - 0.686/0.650
     - 0/0
     - 0/1
     - 7.3/12.8
     - 3.64/8.13
     - 0.73/1.07
     - 392.1
   * - 5
     - 18 points
     - 0.681/0.650
     - 0/0
     - 0/1
     - 6.1/13.9
     - 2.75/8.52
     - 0.78/1.09
     - 330.7

Every row's verdict is the same, and so is every figure's verdict but one. The 17-point run reads the codes at
the skews of the 21-point sweep. 163 of their 170 shared codes are equal and 7 differ by one (tt samples 2, 4
and 5 at 400 MHz), which is the step error of trtol 1 (a full run at trtol 0.5 moved 8 of 42 codes by one).
Its gains moved by at most 0.009 code/ps and its offsets by at most 0.16 ps.

The 18-point run reads the codes 1 ps away from those skews. The code is an integer that rises by about 1.4
a 2 ps step, so a figure interpolated from it moves by up to about half a step when the points move. The
gains moved by -0.012 to +0.011 code/ps (-3.7 to +1.4%), the offsets by -0.88 to +0.78 ps and the sign
thresholds by -1.2 to +1.2 ps, and by 2.1 ps where the threshold lies in the 4 ps steps (tt sample 5 at
800 MHz). tt sample 3 at 400 MHz read an offset of -6.07 ps against -5.38 ps, across the row's limit of
-6 ps. Its codes are 14, 15 and 17 at -7.20, -5.84 and -4.94 ps in the two runs together, so the crossing lies
near -5.4 ps, and the 18-point figure interpolates over the three-code step from -7.20 to -4.94 ps. Sample 2
reads 4 wrong signs at 400 MHz against 6, because fewer points lie beyond 10 ps, and sample 5 reads one at
800 MHz in all three runs. The largest tap skew error rose from 1.38 to 1.72 ps (tt sample 2 at 400 MHz,
first point), within the 4 ps that voids a frequency.

The CPU fell from 411.3 to 539.1 s a run to 324.9 to 350.6 s. The simulated time fell by 11.8%, and the
rest of the difference is the machine's load. Hand runs of signoff's deck of tt sample 1 with ``rusage all``
read 110,090 transient iterations with 21 points (392.2 s of CPU at a load average of 2 to 5) and 92,673
with 17 points, 15.8% fewer, in step with the simulated time. The CI run of commit 9666f5e, at the load of a
whole CI, took 474 to 696 s a run with 21 points, so the bench can still exceed 360 s there.

At ff
~~~~

``signoff sim signoff/hipspan.toml stdc --corner ff -j 2`` on commit d973007 (18 points), extracted ring
cells, at a load average of 2 to 4. ff was not run with 21 points here. In the CI rehearsal of commit 6461f47
(21 points) ff sample 2 read 6 and 1 wrong signs and no offset at 400 MHz.

.. list-table::
   :header-rows: 1

   * - Sample
     - Gain (code/ps)
     - Reversals
     - Sign errors
     - Sign threshold (ps)
     - Offset (ps)
     - Tap skew error (ps)
     - CPU (s)
   * - 1
     - 0.700/0.709
     - 0/0
     - 0/0
     - -5.9/-0.1
     - -4.12/2.50
     - 1.42/1.19
     - 387.9
   * - 2
     - 0.251/0.600
     - 0/0
     - 4/1
     - -22.1/-13.1
     - none/-10.50
     - 1.91/0.73
     - 421.3
   * - 3
     - 0.706/0.724
     - 0/0
     - 0/0
     - -4.2/2.2
     - -6.66/-0.44
     - 1.91/1.34
     - 357.1
   * - 4
     - 0.721/0.706
     - 0/0
     - 0/0
     - 8.3/8.9
     - 3.24/4.81
     - 1.74/2.26
     - 411.6
   * - 5
     - 0.651/0.653
     - 0/0
     - 0/0
     - 4.0/7.8
     - 2.09/5.50
     - 2.01/0.77
     - 440.9

converter_gain and converter_monotonic are met. ff sample 2 at 400 MHz has no offset, because its code stays
above 15.5 from -21.7 to 20.7 ps, as in the rehearsal, and its 800 MHz offset of -10.50 ps and sample 3's
-6.66 ps at 400 MHz miss the row. ff sample 2 reads 4 and 1 wrong signs. At 800 MHz its wrong sign lies at
-11 ps, and the 17-point sweep (commit c9373cd, ff samples 1 and 2 only, 363.5 and 391.3 s) missed it, because
its -10 ps point read -9.96 ps. The largest tap skew error is 2.26 ps (ff sample 4 at 800 MHz). The bench took
357.1 to 440.9 s of CPU a run at ff, over the plan's 360 s in four of five runs, so it stays on the pending
list.
