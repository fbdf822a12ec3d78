Drift case judged the pull-in
=============================

The lane summary of the logic bench reused one variable for the first cycle of the calibration dither and
for the first cycle of lock. Every figure taken after lock (cycles held, lock drops, band moves, invalid
cycles and the worst skew) was then counted from the start of the dither. The drift case reported a worst
skew of 34.4 to 46.1 ps, which came from the pull-in of the step measurement while lock was low.

Fix: the dither keeps its own names. A unit test puts a dither with a large skew ahead of the first lock and
checks that the figures count from the lock.

Run: ``python3 -m hipspan.logic_bench drift`` (RTL with the model, N = 16). After the fix the worst skew in
lock is 5.9 to 8.0 ps over six lanes with one or two band moves each.
