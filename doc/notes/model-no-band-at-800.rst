No band at 800 MHz in the model bench
=====================================

Failure: in ``signoff sim build/scratch/model.toml model --corner tt``, sample 2, the line deck gave 208.7 to
218.8 MHz at coarse code 0 and 724.3 to 750.3 MHz at coarse code 63 (schematic, line deck of the model bench).
No band reaches 800 MHz, so N = 16 has no lock point. The bench printed no loop figures for that sample, and
both cold starts at N = 16 ran the whole 40 us without settling, so ``lock_stochastic_us`` and
``lock_bangbang_us`` read 40 us. At N = 8 and 12 the lock output was asserted by 19.9 us in automatic mode
and by 12.5 us in forced fallback. Sample 1 spans 292.3 to 917.6 MHz and prints every figure.

Cause: the spread of the tail current under mismatch, the failure recorded in the design note "Line frequency
spread under mismatch". The line bench reads the same sample's top at 750.2 MHz.

Fix: none in the model. The model bench leaves the loop figures unprinted whenever a ratio has no band, so
their rows fail until the line's range is mended.
