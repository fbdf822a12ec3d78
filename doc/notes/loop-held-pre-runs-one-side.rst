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

Held cycles short of a code beyond the middle
---------------------------------------------

Failure: tt sample 2's loop chain stopped with "the held pre-runs give no converter gain a code" in the CI
run of commit a7ce8b4 and again in ``signoff sim signoff/hipspan.toml loop --corner tt`` on the next commit
(extracted ring). The pre-runs at bands 42, 44 and 46 predicted lock codes 237.3, 61.7 and -113.4, so band 44
was taken, and the held pre-runs at codes 64, 56 and 48 settled at 10.72, 61.70 and 107.71 ps with a share of
0.352. The converter's middle lay at 18.57 ps and a code moved the skew by 6.06 ps, so the injected lock code
62.8 lay above the free-running guess of 62, where the held plan expects it below. The cycles of the run at
code 64 came down from the phase step to 13.95 ps and no lower within four cycles, so no held cycle lay a
code below the middle, where calibration's emulation reads the popcount.

Fix: where the held cycles reach less than a code beyond the middle on one side, one more held pre-run runs
at the code that the line through the settled skews puts two codes beyond the middle on that side (the next
free code where that one was held), and the share, the middle, the settled-skew line and the gain are
refitted over every run. core_offset_ps is printed once, from the last fit.

Check: the same chain replayed from its own decks, with every deck whose text equals the earlier run's
read back from its log and waves and only the new ones run (a script outside the repository). The fourth
held pre-run at code 65 settled at 4.20 ps (popcounts 19, 7 and 4) for 302 s of CPU; the middle refitted to
18.71 ps, the injected lock code 62.7, G 5.84 popcounts a code, so ki 5 and kp 5.
The rest of the chain, replayed the same way, ran the settling run at those gains, which locked (codes 67 to
68 over the lock window, cpu 525 s), and the transistor run from code 63: counts 16 in every window, no sign
error, the code moved by one, dj_ps 18.00 ps, bias_move_mv 0.476.
