False reversal after a jump of the codes
========================================

In fallback, pull-in ends at the first sign reversal between two valid cycles. A code set at edge k acts on
the reading at edge k + 2, so the first cycle after the codes jump still reads the sign of the codes before.
When the trim moved the band after the first steady window, the first pull-in cycle recorded the old band's
sign and the second the new one, and the two differed whenever the moved code was off, so pull-in ended after
two cycles. Tracking then started with the code off by the step error of the count.

Run: ``python3 -m hipspan.logic_bench injection_fallback`` (RTL with the model, 18:16 UTC). At N = 8, +0.2
band, phase 8 the trim moved the code from 197 of band 4 to 122 of band 5, 17 codes fast (-104 ps), and
tracking began two cycles later. The filter on the sign arbiter had not walked the 17 codes after 64 cycles of
equal signs, which is a loss of lock, and the sequence restarted, so the lane was not locked within 25 us. The
lanes at -0.8 band phase 9 and -1.0 band phase 13 did the same after their trims.

Fix: the first cycle in pull-in, and the first after a band move or an expired pull-in limit, does not record
a sign. Run again at 18:19 UTC with this fix and the widening of the design note "Pull-in from a band off"
(attempt 11 there), the case locked every lane within 25 us (9.82 to 22.42 us). The drop of the widening at
the catch, added later in that note, is such a jump too and withholds the next sign as well.
