Model bench at a ratio that no band reaches
===========================================

Failure: in the CI run of commit ec1ce1e the fault fine_reference_narrow was not judged. Its slip narrows the
fine DAC's reference, so the fine range of a band no longer spans the step to the next band. Under it the
model bench read lock_time_fallback as 40 us at tt sample 1 and ss sample 1, but stopped at tt sample 2 and ss
sample 2 with "no band reaches 400.0 MHz" and "no band reaches 800.0 MHz", so the row had no value in two
samples and signoff could not tell a pass turned to a fail.

Cause: the bench measured the injection share at the lock points of N = 8 and 16 before it ran the loop, and
the lock point search raised where no band reaches the ratio's frequency. That is a figure of the design
under the slip, not a failure of the bench: the cold start at such a ratio never locks, and the model counts
it as its whole run.

Fix: the bench leaves a ratio whose lock point the search cannot find out of the share and prints why; with
neither ratio reached the plant keeps no share (an ideal injection) and the bench says so. Any other failure
of a share run still stops the bench. Checked after the run with ``signoff sim signoff/hipspan.toml model``
at tt, ss and ff on a copy with the slip applied: lock_time_fallback 40 us in all four samples at tt and ss
(tt sample 2 reaches neither ratio), 17.84 and 13.40 us at ff. Those sims ran on the first form of the
change, which caught a failure of the whole share measurement; the landed form catches only the lock point
search, which is where both samples stopped. The fault step itself has not been rerun. Without the slip, the landed form at tt
(``signoff sim signoff/hipspan.toml model --corner tt``, commit c604271) gives the CI run's figures: bandwidth
1.4547 and 1.9890 MHz, phase margin 75.10 and 71.38 deg, lock times 17.84 and 17.28 us (stochastic) and 11.20
and 11.62 us (fallback), injection share 0.369 and 0.403.
