Phase step inside the lock window
=================================

Failure: the 48-cycle settling run at tt (commit 287746b) judged sample 1 not locked. Its mean converter error
over the last 32 cycles was -1.09 against 0.5, on codes 99 and 100, four codes below the predicted lock code
103.8. The code that the loop settles on includes the converter's offset (about +11 ps in that draw, about
2.6 fine codes), which the line probe cannot predict.

Cause, from the per-cycle stand-in (``benches/behavioural/loop_standin.py --study``, 224 runs a schedule over
converter offsets of -15 to +15 ps, threshold spreads of 15 and 20 ps, eight seeds, starts one code either
side and lock codes anywhere within a code):

- The integrator moves 2 Ki LSB a cycle for each converter code of error (12 LSB at Ki = 6, under a twentieth
  of a fine code), so a start a few codes from the real lock code is still creeping when the 32-cycle window
  opens, and the mean error over the window is the error of the creep.
- A saturated cycle moves the fine code by 31 half codes times Ki + Kp: 0.85 code at Ki = 4, Kp = 3 and
  1.3 codes at the plan's gains (Ki = 6, Kp = 5, G Ki = 0.14 and G Kp = 0.12 at G = 3). A window that holds
  the opposite phase step therefore often sees three fine codes.

.. list-table::
   :header-rows: 1

   * - cycles
     - step at
     - boosted cycles
     - Ki
     - Kp
     - locked share
   * - 40
     - 8
     - 0
     - 4
     - 3
     - 0.23
   * - 40
     - 8
     - 0
     - 6
     - 5
     - 0.16
   * - 40
     - 20
     - 8
     - 4
     - 3
     - 0.75
   * - 40
     - 20
     - 8
     - 6
     - 5
     - 0.16
   * - 50
     - 10
     - 8
     - 4
     - 3
     - 0.99
   * - 50
     - 10
     - 8
     - 6
     - 5
     - 0.99
   * - 60
     - 10
     - 8
     - 6
     - 5
     - 1.00

Fix: the settling run has the sequencer's pull-in step in front of it, as the plan's Timing and control
section describes: the bench drives the filter's gain inputs four times higher for the first eight cycles
and then at the plan's calibrated gains (Ki = 6, Kp = 5). The opposite phase step comes at cycle 10, once the
pull-in is over, and the judged window (the last 32 cycles) starts well after the step has been absorbed. The step is no longer halfway through the run; the judgement is the plan's, unchanged.
In the product the sequencer ends the pull-in step after eight valid unsaturated cycles in a row; the bench
ends it after a fixed eight cycles, because the sequencer is not built yet.

Runs at tt, both samples (loop bench, settling run, schematic):

.. list-table::
   :header-rows: 1

   * - Bench
     - Sample 1
     - Sample 2
   * - 48 cycles, step at 8, Ki = 4, Kp = 3, commit 287746b
     - not locked, mean error -1.09, codes 99 and 100
     - locked, mean error 0.00, codes 89 and 90
   * - 50 cycles, step at 10, eight boosted cycles, Ki = 6, Kp = 5, every line edge sent
     - locked, mean error 0.06, codes 99 and 100
     - locked, mean error 0.38, codes 89 and 90
   * - the same with only the last three line periods sent and KLU
     - locked, mean error 0.06, codes 99 and 100
     - not locked, mean error 0.56, codes 89 and 90
   * - 60 cycles, otherwise the same (the committed bench)
     - locked, mean error 0.00, codes 99 and 100
     - locked, mean error 0.25, codes 89 and 90

In sample 2 the converter is steep at the lock code (popcount 18 at code 89 and 12 at code 90, 3 ps apart),
so the integrator creeps at 2.5 converter codes of error for several cycles after the step. At 50 cycles the
window opened at cycle 18, while the code still sat at 89 with a popcount of 18 until cycle 24, and those
cycles alone carry a mean error of about 0.55. The run is now 60 cycles long, so the window opens at cycle 28;
the stand-in study gives every one of its 224 runs locked at 60 cycles.
