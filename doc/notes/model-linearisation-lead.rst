Continuous linearisation misses the integrator's half-cycle lead
================================================================

Failure: in ``signoff sim build/scratch/model.toml model --corner tt``, sample 1, the model bench printed
``linear_bandwidth_error_pct = 11.87`` and ``linear_margin_error_deg = 5.07`` (model, line, window and
converter decks of that sample), against the specification's 10% and 5 degrees. The worst ratio is N = 8,
where calibration sets ki = 3 and kp = 2 at G = 6.54 and the small-signal loop gain is 7.84 codes a fine
code. The sampled loop gives 1.832 MHz and 80.9 degrees, the continuous linearisation 2.078 MHz and 75.8
degrees. N = 12 and 16 of the same sample, and N = 8 and 12 of sample 2, stay within 9.1% and 4.7 degrees.

Cause: the filter's integrator adds the current error before the fine code is taken (``integ + ki * error``),
so its sampled form is 1 / (1 - z^-1), which leads the continuous 1 / (sT) by half a reference cycle. The
linearisation takes the loop's two cycles of delay, exp(-2 s T), on both paths, so its integral path lags the
sampled one by T / 2. The difference grows with the loop gain, and it reaches the limits where the integer
gain registers round G Ki up (3 x 7.84 / 128 = 0.18 here).

Fix: the continuous integral path carries the accumulator's lead, exp(sT/2) / (sT), which is the first
term of 1 / (1 - exp(-sT)) = exp(sT/2) / (2 sinh(sT/2)), under the same exp(-2 s T) delay as the proportional
path. The same gains then give 1.831 against 1.825 MHz and 80.88 against 80.86 degrees at N = 8 (0.33% and
0.02 degrees), and 0.13% and 0.01 degrees at the plan's G Ki = 0.14 and G Kp = 0.125 (``model.analyse``,
computed from the gains alone, no simulation).
