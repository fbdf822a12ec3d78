Coarse step at N = 8 where the trim cannot move
===============================================

At N = 8 a band is 125 to 165 fine codes wide (3.35 to 4.18 ps a code). The trim after the first steady
window moves the band only if the code stays 16 codes inside the range, so a lock code between about 101 and
154 kept the counted step, which is 8 to 14% off, and the first band move in lock shifted the code by it.
The bench's own N = 8 plant had 6 ps a code, about 92 codes a band, and never met this.

Run: ``python3 -m hipspan.logic_bench drift_n8_stochastic drift_n8_fallback`` (RTL with the model), N = 8,
3.4 and 4.0 ps a code, band positions 0, 0.1, 0.2, 0.8 and 0.9, the line ramped by plus and minus 1e-5 a
cycle for 5,500 cycles after lock, 20 runs a mode.

Fix and the failures met on the way, each in the same runs:

1. The first band move in lock is the measurement when the trim cannot move. Lock is held low from the move
   to the steady windows after it, and the step is the distance from the rail code to where the loop landed.
   The skew in lock stayed within 20 ps in most runs, but the 3.4 ps runs at position 0.2 reached 83 to 89 ps.
2. There the counted step was 139 codes against 163 to 173. The trim judged the new band's code 16 codes
   inside the range with that step, but the line needed a code below 0, so the trim's pull-in moved the band
   straight back. Both windows then lay in one band and the counted step was kept. Now a trim that ends in
   another band than it chose leaves the step to the first band move in lock.
3. In forced fallback 12 of 20 runs lost lock. The move shifts the code by a step that can be 15% off, and
   the bang-bang loop slews back at about half a code a cycle, which is more than 64 cycles of one sign. The
   sign rule of the loss of lock now waits while the trim or the measuring move is under way (lock is low
   then). The rule of 16 invalid cycles stays.
4. The line drifts on while the loop settles, and the first steady window ended up to 96 cycles after the
   move in automatic mode and 192 in fallback, so the measured step was up to 5% short in automatic mode and
   7% in fallback, and the next move left 24 to 31 and 29 to 45 ps of skew in lock. The measurement now
   moves the landing back to the cycle of the move with the drift between two steady windows: landing =
   first - (second - first) x offset / span, with the offset from the move to the first window's centre.
   This costs a multiplier of 14 by 8 bits.
5. With the two windows in a row (span 32) the measured step was within -2.1 to +1.2% of the plant's in
   automatic mode and -2.4 to +1.3% in fallback, and no run lost lock, but the skew in lock still reached
   21.3 and 22.0 ps in two automatic runs and 20.2 to 22.7 ps in four fallback runs. The drift rate from two
   window means 32 cycles apart is multiplied by an offset of up to several windows, so the second window is
   now taken 64 cycles after the first, and the window between them is passed over.

With a span of 64 the measured step was within -2.0 to +1.0% in automatic mode, where every run kept its skew
within 18.8 ps in lock, and -2.0 to +4.3% in fallback. Still missed in fallback: the skew in lock reached 20.2
to 22.7 ps in three runs and 37.6 ps in one (3.4 ps, position 0.9, slower), against 20 ps, and that run held
lock low for 289 cycles across the measurement against the bench's 256.

The fallback pull-in of the design note "Fallback pull-in with a positive injection share" and the third
widening of the flag range (commit 93d3745) moved these runs: the skew in lock reached 21.9 ps (3.4 ps,
position 0.2, slower), 30.1 ps (3.4 ps, position 0.9, slower) and 20.8 ps (4.0 ps, position 0.8, faster),
and the run at 3.4 ps, position 0.9, slower held lock low for 257 cycles (``python3 -m hipspan.logic_bench``,
RTL with the model, 124.5 s of CPU before the widening and 132.8 s after it).

6. The worst skew came 3 to 6 cycles after the second band move, before the loop could answer, so it was the
   code shift itself. The synthetic bands are equal in frequency and the fine step is a fixed share of the
   frequency, so a band is worth fewer codes the higher it lies: 162.0, then 157.7 codes in the 3.4 ps run at
   position 0.9 (2.7% a band), against a measured 167. The transistor line should behave alike to first
   order, since its coarse DAC is linear in current and its fine reference follows the coarse current plus a
   floor, but the rate of 1/32 a band has not been read from the line bench. The sequencer now records the
   pair of bands of a measured step and takes 1/32 of the step (rounded down) off it for each band that a
   later move lies above that pair, or adds it for each band below. The step register still shows the
   measured step, which the case checks against the first move. The skew in lock then stayed within 7.1 to
   13.0 ps in fallback and 5.8 to 10.8 ps in automatic mode, and the only miss left was the lock drop of 257
   cycles (same command, commit 93d3745).
7. That run's measuring move left the code 29 codes from its landing (a counted step of 185 against 162), and
   the bang-bang filter slewed back at a quarter of a code a cycle for about 120 cycles before the first
   steady window. In fallback the measuring move now takes the new band through pull-in at one code a cycle,
   as the trim does, and the measurement's windows start when pull-in has ended. The longest lock drop fell
   to 149 cycles (114 to 149 over the 20 runs), the skew in lock stayed within 7.0 to 12.3 ps and the step
   within -2.1 to +1.2% of the plant's, and every case of the bench passed (same command, commit 032a934,
   132.9 s of CPU).
