Settling run not locked at ss sample 1 and ff sample 2
======================================================

Failure: ``signoff sim signoff/hipspan.toml loop`` at ss and ff on commit 36e1198 (schematic, settling run
with the stand-in line) gave ``locked = 0`` in ss sample 1 and ff sample 2, where the landed design locked in
all six samples.

ss sample 1 settled with a mean error of -0.28 code, and its fine code took three values (107 to 109) in the
last 32 cycles, where lock allows two adjacent ones. The filter now acts three reference cycles after the skew
that caused it (design note "Filter path from the falling reference edge"), while the loop bench keeps the
first loop's fixed gains (ki 12, kp 10) and the stand-in keeps 0.36 of each skew, so the settling loop
dithers over a wider range than it did with two cycles of delay. Its transistor run stayed within two codes
and gave dj_ps 14.01 ps.

ff sample 2 needs band 30 for 800 MHz, against 36 in sample 1. The core's held pre-runs at that band keep
-0.82 to -1.15 of each skew, so the stand-in, fitted to them, keeps -0.964, the settling run's skew swings
with 19 pinned cycles and the code on 78 to 80. The kept feedback share of hs_mux centres the share at the
injection testbench's codes (-0.14 to 0.02 at ff), but not at the lowest bands, where the edges are slowest
(design note "Injection share").

Not mended in this change. The loop bench's gains follow the plan's G Ki and G Kp with two cycles of delay,
and the share at low bands needs the line's edge rate or the feedback share to follow the band. Both stay on
the pending list under lock_corners.

The ff sample 2 diagnosis above is wrong: the share of -0.964 was fitted to the wobble of settled skews, and
both samples settled and locked once the stand-in's share and the settling run's gains were mended (design
note "Settling run at the calibrated gains").
