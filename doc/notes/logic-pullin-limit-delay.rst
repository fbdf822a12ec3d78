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

The miss stays on the pending list with its figure.
