Held pre-runs on one side of the converter's range
==================================================

Failure: in the CI rehearsal of commit 94b2131 the loop bench stopped at tt sample 1 with "the held pre-runs
give no converter mid scale". Its two held pre-runs, at one and nine codes below the free-running
prediction (codes 90 and 82), settled at 19.2 and 58.8 ps of skew, and the converter read 31 in every held
cycle. With the first multiplexer the injected lock code lay 4 to 12 codes below the prediction, so both runs
sat on either side of it. With the kept feedback share of hs_mux the injected edge lands a few ps later, and
the lock code lies above the prediction (94 to 99 at tt sample 1 against 91.3).

Fix: the two held pre-runs sit four codes above and four below the prediction, and where every held cycle
still lies on one side of the converter's range, a third held pre-run runs at the code whose settled skew
lies 25 ps beyond the nearest held skew, which the converter's full scale of about 26 ps either side of its
middle reaches. In ``signoff sim signoff/hipspan.toml loop`` at tt, ss and ff on commit 36e1198 (schematic)
five samples found the mid scale from the first two runs, and tt sample 1 from the third (code 99, settled at
-25.3 ps, popcounts 13 and 5), at a cost of 307 s of CPU in that chain.
