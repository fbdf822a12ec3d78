Calibration about two codes
===========================

Draw 10 of the calibration case read G at 0.83 of the centred one-code secant (9.75 against 11.79). A trace
of the lane showed the cause. The loop had alternated between codes 163 and 164, the converter centre lay
0.51 code from 163, and the dither ran about 164, whose skews were 1.7 ps at code 163 and -14.1 ps at code
165. With the centre midway between two codes, a one-code secant about either code reads the same low value,
so no choice of the frozen code could pass this draw.

The secant of the plant's mean transfer (``Params.mean_popcount``) was taken about points from the converter
centre to a code away, for 200 threshold draws at 8 ps sigma and a step of 7.9 ps, with the centre 0 to 0.95
code above the lower code of the pair in steps of 0.05:

.. list-table::
   :header-rows: 1

   * - Estimate of G
     - Against the centred one-code secant
     - Share outside 15%
   * - secant about the nearer code
     - 0.816 to 1.091
     - 0.5%
   * - mean of the secants about both codes
     - 0.786 to 1.056
     - 9.3%
   * - larger of the secants about both codes
     - 0.852 to 1.091
     - none

The secant of a draw peaks near the centre and falls on both sides, but not symmetrically, so the larger of
the two secants is a better estimate than the secant about the code nearer the centre, which is the plan's
estimate.

Attempts, each run as ``python3 -m hipspan.logic_bench calibration`` (RTL with the model):

1. The dither's first 128 cycles about the rounded mean code, the next 128 about the other code of the pair,
   G from the larger fall, saturation counted over all 128 settled cycles against 32 (18:14 UTC). Draw 10
   read G = 10.5 (0.89), but 34 of its settled cycles saturated (11 of 64 about code 164, 23 of 64 about code
   163), so it selected fallback.
2. As 1, with saturation judged on the first half alone, 16 of 64 (18:15 UTC): no draw in fallback, G at 0.89
   to 0.99 of the centred secant. With the pull-in changes of the design note "Pull-in from a band off", the
   whole bench (``python3 -m hipspan.logic_bench``, 18:29 UTC) read G at 0.89 to 1.00, but draw 5 (G 11.0
   against 11.19) selected fallback on the saturation of its first half.
3. As 1, with fallback only when both halves saturate in more than 16 of their 64 settled cycles (18:32 UTC):
   no draw in fallback, G at 0.89 to 1.00 of the centred secant. This is the design, and the whole bench at
   commit 04f00ae (18:40 UTC) read the same.

A whole-code secant that saturates is still a secant of the mean transfer, which is what the case compares
with, so attempt 3 keeps the rule's fraction of a quarter and applies it to each dither. A stuck or toggling
converter saturates both halves, and ``calibration_fails`` still selects fallback in all six lanes.

Beyond the case, 40 more draws (seeds 11 to 50, same case settings, a debug run of the harness that is not in
the repository) read G at 0.847 to 1.049 of the centred secant with one draw at 0.847 and none in fallback,
against 0.801 to 1.046, two draws outside 15% and two in fallback for the logic before this change.
