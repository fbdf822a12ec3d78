Injection testbench without a window at N = 8
=============================================

Failure: after the bands moved with the range budget, the injection testbench's free run at the 400 MHz code
found no window after 12 ns in tt sample 2 and ss sample 2 of the CI rehearsal of commit 94b2131, and in ff
samples 1 and 2 of a later sim run ("the measure topen found nothing"). The free run lasted 36 ns. At N = 8
near 350 MHz a window comes every 23 ns, so a divider that opens its first window just before 12 ns opens the
next one after the run has ended. Which state the divider starts in depends on the operating point, so the
miss moved between samples with the shunt and the codes.

Fix: the free run lasts 48 ns. In sim runs at tt, ss and ff with the deck of commit 5c9bcca every sample
found its window, and the share rows were met (README).
