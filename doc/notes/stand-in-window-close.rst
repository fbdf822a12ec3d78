Stand-in stopped at ss
======================

Failure: in the first CI run of the 60-cycle loop bench (commit 7d2d159) both ss samples of the settling run
read a popcount of 31 in every cycle, and the fine code ran from 93 to 154 and from 83 to 144. The skew at
the multiplexer inputs was undefined after the first cycle: the stand-in had sent three line edges and one
select window, and then nothing.

Cause: after the replaced edge the stand-in waited for the window to close before it scheduled the next
line edge. At ss the window closes 548 ps after the replaced edge, while the first line edge after an
injection 80 ps early is due 542 ps after it. The wait for that edge was then negative, which the
simulator takes as an unsigned time that never comes. At tt (323 ps) and ff (263 ps) the window closes
before that edge, so the fault did not show there. The run still printed a judgement (not locked), so the
fault was not seen as one.

Fix: the stand-in schedules both select window edges as non-blocking assignments with their delay and goes
on with the line at once, so no wait can be negative. The loop bench now fails the run when the settling
run holds fewer line edges than the stand-in sends (three a cycle).

With the mended stand-in (``signoff sim signoff/hipspan.toml loop --corner C``, settling run, schematic) both
samples lock at every corner: mean error 0.00 and 0.06 at tt, 0.12 and 0.00 at ss, -0.12 and 0.06 at ff. At
tt the codes and popcounts of sample 1 are unchanged and the skews moved by less than 0.8 ps; sample 2 took a
slightly different pull-in and settled on the same codes (89 and 90).
