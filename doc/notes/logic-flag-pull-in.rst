Pull-in on the window flags circled the lock code
=================================================

Outside the select window the flags only tell in which half of the reference period the window lies. Two
ways of stepping on them failed. With both flags set (the window straddling the falling reference edge) the
code did not move at all, and the pull-in limit expired. With the flags alternating, one code a cycle
up on early and down on late behaves as an undamped oscillator in code and phase, which circles the lock code
and crosses the window too fast for the injected edge to stay in it.

Runs (RTL with the model): ``python3 -m hipspan.logic_bench band_search_n16`` at target position 0.00, phase
8, where both flags stayed set after injection and no lock came in 25 us, and ``calibration_fails`` at N = 12
with the converter stuck at 31, where the stochastic pull-in ran the code to 226, fallback pull-in then swung
between codes 170 and 248 of band 22 (lock code 165) without a valid cycle, and no lock came in 50 us.

Fix: both flags step the code up. Steps on the flags stay within 24 codes of the code that pull-in started
from, so the line walks its phase into the window at up to 24 codes' worth of skew a cycle, which the window
catches. Steps on valid cycles are not limited. An expired stochastic pull-in goes back to the search's band
and code before fallback pull-in starts. The N = 12 stuck-converter lane then locked in fallback at cycle 737
(14.7 us), and the calibration_fails case held lock in fallback in all six lanes (lock 14.6 to 16.4 us).

The limit of 24 codes alone cannot pull in from a band off. The design note "Pull-in from a band off" records
how slips of the free-running line were added for that.
