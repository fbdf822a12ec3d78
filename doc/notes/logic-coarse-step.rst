Counted coarse step too coarse for a band move in lock
======================================================

The coarse step in fine codes came first from counts alone: the band difference from the search's own trials
and the fine span from counts at fine 0 and 255, each over 32 reference cycles. A count is good to one line
cycle in 32 N, so at N = 8 the band difference (about 7 counts) and the span (about 13 counts) are each good
to 8 to 14%. A band move in lock shifted the fine code by that step, and the error stayed in the line as a
frequency offset.

Run: hs_logic with the model's ``Plant`` and ``Params.synthetic()`` (4 ps a code), N = 8, forced fallback,
the line frequency scaled by 1 - 2e-5 a cycle after lock, seed 1 (RTL with the model). The counted step was
117 codes against a true step of 139, and over five start phases at N = 8 it ranged from 117 to 156. After the move from band 4
to 5 the skew was -84 to -96 ps, the bang-bang filter needed more than 64 cycles of one sign, and the loop lost
lock at cycle 1179.

Fix: the sequencer measures the step in the loop before it asserts lock. The first steady lock window gives
the mean code in the band found, the band then moves one step toward mid scale with the counted step, pull-in
runs again, and the next steady window gives the step as the difference of the two means. This costs about
1.5 us of lock time. In the same drift runs the measured step was 138 or 139 at N = 8 and 69 or 70 at N = 16.
The worst skew after lock across the band move was 6.5 and 6.9 ps at N = 16 in automatic mode (drift of
plus and minus 1e-5 a cycle), and 8.8 ps at N = 8 in fallback (-2e-5 a cycle).
