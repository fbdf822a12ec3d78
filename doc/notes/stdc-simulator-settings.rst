Simulator settings for the stdc bench
=====================================

Failure: the stdc bench took 515 to 699 s of CPU a run in the CI run of 8729ef5, against 360 s in the plan
(design note "Run time of the stdc bench"). Four kinds of simulator setting were tried for a cut of at least 25% that
leaves every code, retimed sign and printed figure of tt samples 1 to 3 unchanged. None of them qualified, so
``benches/stdc.sp`` is unchanged.

Runs
----

The baseline is the deck of commit 085bc41 with one line added after ``tran`` (``rusage all > rusage.txt``),
which writes ngspice's iteration and time-point counts into the run folder and prints no figure. It was run
with ``signoff sim signoff/hipspan.toml stdc --corner tt --samples 3 -j 2``. Every candidate differs from it
in one line. ``bypass=1`` and the step limit were run through ``signoff sim`` in the same way (the step limit
with ``-j 1``). The tolerance and gear candidates were run by hand on signoff's deck of tt sample 1 (``ngspice
-b run.sp``, with ``SPICE_USERINIT_DIR`` at a copy of signoff's spice folder). A hand run gives the same codes
and iteration counts as the signoff run of the same deck, which was checked for the baseline and for
``bypass=1``. All figures are from the schematic.

CPU time can't be compared between runs made at different times. The machine was running six to eight other
simulations throughout, and the baseline deck of tt sample 1 read 508.0 s in the signoff run, then 310.9 s and
374.7 s in two hand runs within the next hour, each with the same 66,532 transient iterations. The table
therefore also gives the transient iterations, which do not depend on the load. Where a setting changes the
cost of an iteration rather than their number (``bypass=1``), or where the signoff run's CPU time suggests a
gain that the iterations do not show (the step limit), the candidate and the baseline deck of tt sample 1 were
also run by hand at the same time, one a core.

Results
-------

.. list-table::
   :header-rows: 1

   * - Setting
     - CPU a run (s)
     - Transient iterations, tt sample 1
     - Codes that differ from the baseline (of 42 a sample)
     - Printed figures
   * - baseline (trtol 1, step limit 1 ns)
     - 508.0, 518.9, 499.9 (signoff run)
     - 66,532
     -
     -
   * - ``bypass=1``
     - 303.9, 298.6, 292.7 (signoff run), paired run 248.7 against 310.9
     - 66,548
     - 3 at sample 1 (one code each), none at sample 2, 18 at sample 3 (up to four codes)
     - sample 3 gain at 400 MHz 0.775 against 0.725
   * - ``abstol=1e-11 vntol=1e-5 chgtol=1e-13``
     - 183.2 (sample 1, hand run)
     - 41,017
     - 37 at sample 1 (up to eight codes)
     - reversals 6 and 7 against 0, and every other figure but the sign errors moved
   * - ``abstol=1e-11 vntol=1e-5``
     - 295.3 (sample 1, hand run)
     - 64,900
     - none at sample 1
     - unchanged
   * - ``chgtol=2e-14``
     - 342.0 (sample 1, hand run)
     - 55,241
     - 17 at sample 1 (up to two codes)
     - one reversal at 400 MHz, sign threshold -3 ps against -1 ps
   * - ``chgtol=5e-14``
     - 295.4 (sample 1, hand run)
     - 48,292
     - 38 at sample 1 (up to 16 codes)
     - reversals 7 and 6 against 0
   * - ``method=gear``
     - 438.0 (sample 1, hand run)
     - 89,332
     - 11 at sample 1 (up to two codes)
     - unchanged
   * - step limit 20 ns in place of 1 ns
     - 312.9, 277.7, 333.7 (signoff run), paired run 371.6 against 374.7
     - 65,912
     - none at samples 1 to 3
     - unchanged

CPU figures are for samples 1, 2 and 3 where three are given. The signoff runs were made from 18:14 to 19:05
UTC on 21 December, the hand runs from 18:25 to 19:33. The retimed signs changed only under the looser chgtol
(one to five of 42 at sample 1).

``bypass=1`` is the only setting that makes an iteration cheaper. At the same iteration count it cut the
device load time from 237 to 177 s and the CPU time by 20% in the paired run. It moves codes, though, and at
tt sample 3 the 400 MHz codes at negative skew fell by two to four. The 150 ns probe of the design note "Run
time of the stdc bench" saw no gain from it, and the cause of that difference was not looked into.

Ten times the default abstol, vntol and chgtol cut the iterations by 38%, all of it from chgtol, which sets
the truncation tolerance of every node whose charge lies below it. The codes become scattered and both
frequencies read reversals. With chgtol at its default, abstol and vntol ten times looser keep the codes of
sample 1 but save only 2.5% of the iterations, so samples 2 and 3 were not run. chgtol alone at two and five
times the default saves 17% and 27% of the iterations and moves codes at both, by up to two at twice the
default.

Gear integration needs 34% more iterations at trtol 1 and moves codes. The step limit is reached only in the
idle part of each cycle, which holds few points, so lifting it to a whole reference period saves 1% of the
iterations at every sample and 0.8% of the CPU time in the paired run. Its signoff run read 278 to 334 s only
because the machine was less loaded then.

Not tried
---------

A shorter quiet gap was not run. The bench keeps the 20 ns reference, the 21 skews at two frequencies and the
settling cycles, and the only time outside them is the 10.3 ns before the first reference edge and 1.25 ns
after the last read. At the density of the idle part of a cycle that is a few tens of the 13,400 accepted time
points.

The ss confirmation was not run, because no candidate passed at tt. ``bypass=1`` together with tighter
tolerances, chgtol below twice the default, and other options (``xmu``, ``maxord``) were not tried. Samples 2
and 3 of the tolerance and gear candidates were not run, because each failed at sample 1 or could not reach
25%.

The sweep has since been cut to 18 points a frequency, and three settling cycles were tried in place of four
(design note "Run time of the stdc bench", section "Sweep steps").
