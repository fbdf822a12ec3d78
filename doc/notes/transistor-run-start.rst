Transistor run left its start code
==================================

Failure: with the fine slope and lock code taken from two pre-runs of the core (``signoff sim
signoff/hipspan.toml loop --corner ff -j 1``, both samples, schematic, on the netlists before the multiplexer
drain switches), the settling run locked where the core predicted, but the ten transistor cycles that start
at that code walked away from it.

.. list-table::
   :header-rows: 1

   * - Sample
     - Predicted (line alone, core)
     - Settled code (stand-in)
     - Transistor run codes, cycles 0 to 9
     - Skew at the multiplexer, cycles 4 to 9
   * - ff 1
     - 87.8, 93.2
     - 94
     - 93 94 92 93 92 91 91 90 89 89
     - -8.1, -38.3, -10.0, -29.4, -10.9, -17.9 ps
   * - ff 2
     - 45.2, 55.6
     - 56
     - 56 57 55 56 55 54 53 52 52 51
     - -17.7, -134.2, -29.0, -116.4, -31.0, -110.3 ps

The core's own slope was 233.2 and 183.1 kHz a code against 201.7 and 160.1 kHz a code on the line alone, so
the prediction moved by six and ten codes, and the settling run confirmed it to within one code.

Cause: the stand-in has no falling reference edge, while in the transistor core every falling reference edge
shortened one line period (design note "Falling reference edge"). The line therefore arrives early at every
replaced edge, the converter reads zero, and the code walks down by a code a cycle. The skew alternates
between cycles because a replaced edge that arrives early shifts the next window.

Fix: the period disturbance is mended in the multiplexer. The loop bench prints ``start_code_moves``, the
largest distance of the code from its start in cycles 4 to 10, judged by the own row start_in_lock (at most
two codes). A run that moves further measured pull-in, not a locked loop, so it prints no ``dj_ps``. The
settling run's own figures still stand, because the two runs of the split are separate runs.

Start from held-code pre-runs
-----------------------------

In the CI run of commit f61a5a3 every transistor run at tt and ss left its start code by 4 to 6 codes (tt
sample 1: predicted 102.85, settling run locked at 97, transistor run 103 down to 98). The prediction was the
free-running lock code, which leaves out the multiplexer path difference and the converter's offset. The
injected loop sees both, at about 3 to 4 ps of skew a fine code at N = 16.

The bench now runs two transistor pre-runs side by side with injection on and the code held for four cycles,
at one and nine codes below the first prediction, and starts the transistor run where the skew that the held
code settles to meets the converter's mid scale (design document, section Loop bench). They replace the
second free-running pre-run, which gave only the slope.

Run: ``python3 -m hipspan.loop`` with signoff's environment for tt sample 1 (seed 1, signoff's start-up file),
schematic, on commit 3cc7d15, which took the mean of the last two cycles of each held run.

.. list-table::
   :header-rows: 1

   * - Held code
     - Skew, cycles 0 to 4 (ps)
     - Popcount of cycles 0 to 3
     - Free-running
     - CPU (s)
   * - 96
     - +90.62, -33.69, +14.74, +4.23, +5.88
     - 31, 0, 14, 7
     - 799.307 MHz
     - 655
   * - 88
     - +90.67, -10.72, +41.14, +25.07, +31.29
     - 31, 0, 31, 22
     - 798.113 MHz
     - 670

The free-running lock code was 100.6 and the injected one 93.5, so the transistor run started at 94. Its
code read 94 95 93 94 94 94 93 93 93 93, the popcount 12 to 18 from cycle 3 on, and the skew 11.6 to 15.2 ps,
so ``start_code_moves`` was 1 and ``dj_ps`` was given (33.21 ps, design note "Deterministic jitter
attempts"). The settling run locked at 95 and 96.

The skew at a held code had not settled in four cycles: each cycle kept -0.16 (code 96) and -0.39 (code 88)
of the previous change. The bench now extrapolates the last three cycles to the value that they settle to
(5.65 and 29.55 ps) and takes the converter's mid scale from every pair of skew and popcount of both runs
(16.7 ps). On the same waveforms that gives 92.3 instead of 93.5, which is nearer the 93 that the transistor
run moved to. The settled skew moves 2.99 ps a code, against 3.73 ps a code from the free-running slope,
because the part of each skew that the next injection keeps divides the step by 1.16 to 1.39.
