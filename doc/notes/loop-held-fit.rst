Held pre-runs: one share and both settled skews fitted together
================================================================

Failure
-------

On the drawn ring tt sample 2 did not lock (loop bench, ``signoff sim signoff/hipspan.toml loop --corner
tt,ss,ff --samples 2`` on commit f23d3be). Each held pre-run gave its settled skew from its last three of
five skews, as b / (1 - a) with a the ratio of the last two steps. The two runs read ratios of 0.52 and 0.83
a cycle, the settled skews differed by 1.39 ps a code against about 4 in the other samples, and the emulated
calibration, which read the popcount one code either side of the converter's middle, found G = 0.76 popcounts
a code. The settling run then ran at ki 41 and kp 42 and wandered over codes 139 to 154.

Cause
-----

The three-point ratio rests on two steps of 2.5 to 3 ps. A reading change of 0.5 ps moves it from 0.5 to 0.8,
and the settled skew by about 8 ps, two codes. The share is a property of the injection at one band and is the
same in both runs, so fitting it to each run alone throws away half the information. The emulation also took
each dither hold as settled, while hs_gain_cal holds each polarity for eight cycles and correlates the
readings of the last four.

Fix
---

``measure.settled_skews_ps`` fits one share s and an offset b for each run by least squares over every pair
of successive skews after the phase step, x[k+1] = s x[k] + b, and each run settles at b / (1 - s). A fitted
share above 0.6 counts as unsettled, and both codes are then held again for twelve cycles. The stand-in of
the settling run takes the same share. ``core_offset.calibration_gain`` reads the popcount where the skew
lies in the correlated cycles 5 to 8 of a hold in the dither's steady state, at 1 - 2 s^k / (1 + s^8) of the
settled step from the middle (0.50 of it at a share of 0.83). The third held pre-run, where the held cycles
lie on one side of the converter's middle, is placed from the fitted settled skews and refitted with the other
two, and the lock code is taken from the line through all three settled skews.

The unit tests recover the settled skew of two runs within 2 ps under 1 ps of reading noise at a share of 0.3
with four held cycles and at 0.8 with twelve, over eight seeds each.

Runs
----

Loop bench, ``signoff sim signoff/hipspan.toml loop --corner tt`` on commit ac10157 (extracted ring, both
samples):

.. list-table::
   :header-rows: 1

   * - Sample
     - share
     - settled skews (ps)
     - skew a code (ps)
     - G
     - ki, kp
     - locked, codes
     - dj_ps
   * - tt 1
     - 0.456
     - -39.45, 4.44 at codes 155, 147
     - -5.49
     - 4.41
     - 7, 7
     - yes, 149 and 150
     - 4.46
   * - tt 2
     - 0.492
     - -49.97, -3.07 at codes 153, 145
     - -5.86
     - 4.20
     - 7, 8
     - yes, 146 and 147
     - 15.75

The same skews read 1.39 ps a code at tt sample 2 through the three-point ratios. Each chain took about
22.5 minutes of wall time and 2,211 to 2,237 s of CPU on a loaded machine.
