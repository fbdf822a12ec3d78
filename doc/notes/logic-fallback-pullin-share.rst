Fallback pull-in with a positive injection share
================================================

lock_time_fallback read 40 us at tt sample 2 (model bench, extracted ring, CI run of commit 9666f5e), where
the share decks read 0.403 at both lock points. The same figure came back from ``signoff sim
signoff/hipspan.toml model --corner tt -j 2`` on commit d1bdfba (model with the logic in Icarus): N = 8
locked at 20.46 us after one loss of lock, N = 12 never locked within 40 us, and N = 16 locked at 11.20 us.
tt sample 1 read 9.40 to 12.22 us. The bench took 298.0 and 284.7 s of CPU in the two samples.

Cause
-----

In fallback, pull-in ended at the first sign reversal between valid cycles. The first valid cycle after the
flags' phase walk holds an edge that slipped into the window without being injected, and with a share s the
next skews decay from it toward the settled skew d / (1 - s) as x[k+1] = s x[k] + d. At N = 12 the trace of
``hipspan.harness.cold_start`` on that sample's fitted blocks read +421.7, +48.7 and -105.6 ps in the first
three valid cycles at codes 148 to 150, while the lock code lay near 120. The decay crossed zero on its own,
the second and third cycles gave a reversal, and tracking started about 30 codes from lock. The bang-bang
filter at the preset gains (ki = kp = 4) moves about a quarter of a code a cycle, so it read the same sign for
more than 64 cycles on its way back, which the lock detector counts as a loss of lock. The sequence restarted,
the search found the same band and code, and the same thing happened every time. N = 8 met it once at
codes 115 to 116 against a lock code near 71.

Once in lock the bang-bang walk stayed within 2 codes of its mean (codes 202 to 204 at N = 8 and 63 to 65 at
N = 16 in the same runs), so the lock rule itself needed no change with three cycles of delay at this share.

Fix
---

Fallback pull-in now ends at the second reversal within one run of valid cycles, when the code has walked
back across the lock code at one code a cycle. An invalid cycle, a band move and the drop of the widened flag
range start the count again. A reversal within 3 codes of the one before it counts as the first again,
because with three cycles of delay a true crossing carries the walk at least that far, while a negative
share's alternating decay reverses the sign twice within a code or two. Where both reversals lie within 16
codes, they straddle the lock code and the filter starts midway between them. Otherwise the first reversal
was the decay's, and the filter starts at the code of the second.

Runs
----

``hipspan.harness.cold_start`` on the fitted blocks of both tt samples (model_params.json of the bench run
above), forced fallback, N = 8, 12 and 16 at three start phases each, with the share set by hand to 0, 0.2,
0.4, 0.5, 0.6, -0.2 and -0.4 (analysis runs, not bench figures), worst lock time a share:

.. list-table::
   :header-rows: 1

   * - Share
     - 0
     - 0.2
     - 0.4
     - 0.5
     - 0.6
     - -0.2
     - -0.4
   * - tt sample 2, first rule (us)
     - 11.00
     - 11.04
     - 21.24
     - 21.22
     - 21.46
     - 15.98
     - 19.68
   * - tt sample 2 (us)
     - 11.00
     - 11.04
     - 11.62
     - 12.90
     - 12.98
     - 15.98
     - 16.68
   * - tt sample 1 (us)
     - 11.32
     - 11.36
     - 11.88
     - 11.90
     - 11.94
     - 11.24
     - 11.48

The first rule ended pull-in at the second reversal with the filter always midway, and lost lock once in
nine of the 63 runs: a decay's reversal and a true one 36 codes apart put the filter 18 codes from lock, and
at -0.4 two reversals one code apart came from the alternating decay. The rule as built lost lock in none.

Bench
-----

``signoff sim signoff/hipspan.toml model --corner tt,ss,ff -j 2`` on commit 93d3745 (extracted ring, model
with the logic in Icarus) read lock_time_fallback at 10.70 to 11.62 us in all six samples and
lock_time_stochastic at 17.28 to 19.08 us, with no loss of lock in any cold start:

.. list-table::
   :header-rows: 1

   * - Corner, sample
     - Share at N = 8, 16
     - lock_bangbang_us
     - lock_stochastic_us
     - CPU (s)
   * - tt 1
     - 0.135, 0.369
     - 11.20
     - 17.84
     - 215.3
   * - tt 2
     - 0.403, 0.403
     - 11.62
     - 17.28
     - 227.9
   * - ss 1
     - 0.000, 0.023
     - 11.44
     - 18.48
     - 213.0
   * - ss 2
     - 0.250, 0.067
     - 11.26
     - 18.38
     - 202.0
   * - ff 1
     - 0.092, 0.132
     - 10.84
     - 19.08
     - 274.3
   * - ff 2
     - 0.196, 0.169
     - 10.70
     - 18.06
     - 275.8

loop_bandwidth (1.377 to 1.989 MHz), phase_margin (71.38 to 77.91 deg) and both model_vs_linear rows
(0.21 to 0.53% and 0.01 to 0.02 deg) are met in all six samples as before.

The same command at -j 1 on commit 032a934, whose measuring band move in fallback goes through pull-in
(design note "Coarse step at N = 8 where the trim cannot move"), read every figure above unchanged, at 184.0
to 282.0 s of CPU a sample.
