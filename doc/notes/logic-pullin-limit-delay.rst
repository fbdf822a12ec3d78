Stochastic pull-in limit with three cycles of delay
===================================================

With the readings a cycle later, 5 of the 200 runs of injection_stochastic selected fallback: N = 8 at
residuals +0.4 and -0.4 band, and N = 16 at -0.4, +0.4 and +0.6 band (``python3 -m hipspan.logic_bench
injection_stochastic``, RTL with the model). Each still locked within 25 us, in fallback. In the run at N = 16,
residual -0.4 and phase 9, the counted code lay 24 codes from the lock code, the edge of the flags' range, so
the phase walk needed both widenings of the range (16 cycles held each) and reached the window at cycle 601,
246 cycles into pull-in. The limit of 256 cycles expired there and fallback was selected.

The start-up change alone moves the plant's phase at injection (the search now starts after 8 running cycles
instead of 50), so these runs are other draws than before. With every phase moved by half a step the earlier
logic (commit ff5e589) selected fallback in 2 of 200 runs, and the present logic again in 5 of 200.

Attempt 1: the range widened after 8 cycles held instead of 16. The misses moved to N = 8 (residuals -0.2,
+0.4 and -0.4, 5 runs), and injection_fallback's slowest lock rose to 24.92 us. Not kept.


Attempt 2: the flag range widened three times instead of twice (48 codes from the anchor at most), with the
limit kept at 256 cycles. In the two runs that missed at N = 8 (residual +0.4 phase 14 and -0.4 phase 19),
the counted code lay 37 codes from the lock code, the twice-widened range stopped the walk 3 codes past it,
and the phase walked about 18 ps a cycle, so the window was still not reached when the limit expired. With
the third widening 1 of 200 runs selected fallback (N = 16, residual +0.6), and injection_fallback's slowest
lock fell from 20.14 to 14.08 us (``python3 -m hipspan.logic_bench injection_stochastic injection_fallback
band_search_n8``, RTL with the model, on the sequencer of commit 93d3745 with the limit at 256).

Attempt 3: the pull-in limit raised to 384 cycles, alone and with the third widening. Alone, 2 of 200 runs
selected fallback (the two N = 8 runs above). With the third widening none did, and injection_stochastic
locked in 15.60 to 21.16 us. A stuck converter now selects fallback 128 cycles later, and calibration_fails
locked in 16.56 to 19.48 us against 13.92 to 16.98 us before (``python3 -m hipspan.logic_bench
injection_stochastic calibration_fails``). Both are kept (commit 93d3745), and the whole bench passes
injection_stochastic.
