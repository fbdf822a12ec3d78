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
