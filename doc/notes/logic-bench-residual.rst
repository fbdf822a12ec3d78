Injection case without a residual
=================================

The injection case first set the residual by placing the target 0.2 to 1.0 band above the mid-scale
frequency of a band, which assumed that the search keeps the band below the target and starts pull-in at
fine code 128. The band search keeps the band whose count is nearer the target and starts pull-in at the
counted lock code, so the line was within 0.1 band of the target when injection came on, and the case
tested nothing of the slip it was written for.

Fix: the plant's line frequency is set, in the first cycle with injection on, to 0.2 to 1.0 band below the
target in even phases and above it in odd ones. The case prints the residual that the logic actually saw.

Runs: ``python3 -m hipspan.logic_bench injection_stochastic injection_fallback`` (RTL with the model). Before
the fix the residual at injection was -0.09 to 0.10 band and every run locked. With the fix it was 0.20 to
1.00 band either way. On the logic of 23:52 UTC, 59 of 200 runs in automatic mode and 62 of 200 in forced
fallback did not lock within 25 us, most of them with the line fast at N = 8. On the logic of 00:26 UTC
(``signoff sim build/scratch/h3.toml logic --corner tt``) 20 and 23 of 200 runs did not lock, all but one at
N = 8 with the line 0.6 to 1.0 band fast, and 24 runs in automatic mode ended in fallback.
