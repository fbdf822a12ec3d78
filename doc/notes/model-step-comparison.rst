Model against the settling run
==============================

Failure: the model misses the specification's 20% on the phase step (``step_error_pct``) in four of the five
settling runs of the CI run of f61a5a3. Each figure is from ``python3 -m hipspan.step_compare`` on that run's
loop folder, comparing the model with the settling run (schematic with the stand-in). The run at ff sample 2
has no settling trace, because its transistor pre-run failed, so it gives no figure and fails.

.. list-table::
   :header-rows: 1

   * - Run
     - Integrator, step at cycle 0
     - Skew, step at cycle 0
     - Integrator, step at cycle 10
     - Skew, step at cycle 10
     - step_error_pct
   * - tt sample 1
     - 9.1% of 1056 LSB
     - 5.6%
     - 12.5% of 192 LSB
     - 5.0%
     - 12.50
   * - tt sample 2
     - 3.7% of 1296 LSB
     - 4.0%
     - 33.3% of 216 LSB
     - 4.3%
     - 33.33
   * - ss sample 1
     - 11.8% of 1632 LSB
     - 8.6%
     - 31.2% of 192 LSB
     - 4.0%
     - 31.25
   * - ss sample 2
     - 8.1% of 1776 LSB
     - 3.0%
     - 25.8% of 186 LSB
     - 0.1%
     - 25.81
   * - ff sample 1
     - 0.0% of 744 LSB
     - 2.1%
     - 23.5% of 204 LSB
     - 5.5%
     - 23.53

Cause: every miss is the integrator after the second step. That step saturates the converter for one cycle
and moves the integrator by 186 LSB (31 half codes at Ki = 6), and the loop then dithers between two fine
codes. One converter code of difference moves the integrator by 12 LSB a cycle, so a difference of one code
held for four cycles is already 26% of the step's move. Two sources were found by starting the model again
from the trace's own state at cycle 10 (an analysis run of ``hipspan.step_compare.run_model``, not part of the
figure):

- At ff sample 1 and ss sample 2 the restarted model still reads 23.5% and 25.8%. The transistor converter
  reads different popcounts at one skew from cycle to cycle (20 to 22 at 9.2 ps in ff sample 1, 17 and 18 at
  20.4 ps in ss sample 2), while the model's transfer is one staircase through their mean.
- At tt sample 2 and ss sample 1 the restarted model reads 5.6% and 6.2%. Their misses come from the model's
  state at cycle 10, which differs from the trace by 12 and 120 LSB after the pull-in. At tt sample 2 those
  12 LSB are enough to leave the fine code one step lower for one cycle (78 against 79 at cycle 15).

A line that also depends on the code of the cycle before was fitted to the same traces and lowered the spread
of the skew about the line from 0.11 to 0.29 ps to 0.11 to 0.24 ps, too little to change a popcount, so it was
not taken into the model.

The comparison itself was checked in ``tests/test_step_compare.py``: the model against its own trace gives 0,
and the tt sample 1 trace fails at 56.25% and 68.75% when the model's converter gain is 1.5 times or 1/1.5 times the
measured one.

Status: not fixed. The row stays pending.

Stand-in and model with the injection share
-------------------------------------------

The stand-in and the model injected ideally, while the core keeps -0.19 to -0.43 of each skew at tt at
N = 16 (design note "Injection share in the model and the stand-in"). Both now carry the share that the loop
bench fits to the skews of its two held pre-runs. The runs below are ``HIPSPAN_LOOP_STAGE=settling signoff sim
signoff/hipspan.toml loop --corner tt -j 1`` (schematic with the stand-in, held pre-runs on every block), which
skips the ten transistor cycles.

Attempt 1 (commit 0ec17a8, tt sample 2) fitted the share over cycles 1 to 4 of each held pre-run and read
-0.150, against -0.37 and -0.43 from the last three cycles of each. The code changes at the first edge of a
held pre-run and the fine DAC settles over about 35 ns, so cycle 1 still carries the code change. The settling
run locked (codes 74 and 75) and gave ``step_error_pct = 12.90`` (integrator 6.5% and 12.9% after the two
steps, skew 3.7% and 4.0%). The same trace read by the model with an ideal injection gives 77.42%, so the
share that the stand-in and the model hold in common matters more than any other part of the comparison.

Attempt 2 (commit 8a40642) fits the share over the last three cycles of each held pre-run, as the pre-runs'
own ratio does.

.. list-table::
   :header-rows: 1

   * - Run
     - Share
     - Settling run
     - Integrator after the steps
     - Skew after the steps
     - step_error_pct
     - Model with an ideal injection
   * - tt sample 1
     - -0.252
     - locked, codes 106 and 107
     - none
     - none
     - none
     - none
   * - tt sample 2
     - -0.401
     - locked, codes 74 and 75
     - 6.5% of 744 LSB, 32.3% of 186 LSB
     - 3.4%, 4.4%
     - 32.26
     - 109.68%

At tt sample 2 the miss is again the integrator after the second step, which the converter's staircase sets
as above. At tt sample 1 the comparison refused the trace: at the reference edge of cycle 11 (245.26 ns) the
filter's popcount, integrator and code stayed as they were, although refclk rose and the line edge of cycle 10
was 63 ps early, so the update that should have read a popcount of 0 is missing from the run. The settling
runs' logs carry "time reversal" errors of the Icarus shim (476 in this run and 345 in attempt 1, none near
245 ns), and the cause of the lost update is not found. The settling runs' CPU was 561 and 570 s and each
sample's chain 1,309 and 1,454 s. The runs at ss and ff and the ten transistor cycles were not run, so the
row's figure is left to the loop bench in the CI run.

Status: not fixed. The row stays pending.
