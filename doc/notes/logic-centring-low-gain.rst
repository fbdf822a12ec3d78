Centring time-out at a low loop gain
====================================

At ff sample 2 the model bench's cold start in automatic mode selected fallback at N = 16, so the row
lock_time_stochastic read 40 us, the bench's ceiling. The converter measured in that deck is sound
(thresholds -55.2 to 40.0 ps, median -4.5 ps) and the fine code moves the skew by 2.76 ps at N = 16, which
gives G 1.05 calibrated and 1.03 small-signal in the model. The logic ended with the fallback bit set and the
G register at 0.

Run: ``signoff sim signoff/hipspan.toml model --corner ff -j 2`` at commit 019dba8, 19:14 to 19:22 UTC
(model with the logic in Icarus). Sample 1 gave 19.04 us, sample 2 gave 40 us.

Cause
-----

The N = 16 lane was run again in Icarus from that run's ``model_params.json`` (plant seed 1, as in the bench),
with the sequencer's state and the calibration counters printed every cycle. None of the fallback rules of
the plan was involved, and neither was the secant:

.. list-table::
   :header-rows: 1

   * - Cycle after the control write
     - Event
   * - 386
     - band search done, band 43
   * - 488
     - eight unsaturated cycles, centring starts at code 146 with the skew at -48.2 ps (popcount 0 to 2)
   * - 488 to 700
     - the preset gains (ki = kp = 4) walk the code from 146 to 131, skew -6.3 ps
   * - 700 to 743
     - the error summed over 32 cycles reads -66 to -38 half codes at the judging points, against 32
   * - 744
     - centring times out after 256 cycles, ``done`` without ``pass``, so the sequencer selects fallback

Pull-in hands over as soon as the converter leaves its rail, which at this draw is 44 ps below its centre.
With G near 1 the preset gains give G ki / 256 of about 0.016, and the popcount rises slowly through a sparse
stretch of thresholds (11 and 12 codes from -26 to -18 ps), so the walk alone takes about 210 of the 256
cycles. The lanes at N = 8 and 12 have a larger G (1.78 and 1.29) and centred in time.

Fix
---

The time-out no longer ends the calibration. At cycle 255 the filter is held at the mean code of the last 32
cycles, as after a centred window, and the dither runs about that code and its neighbour. Fallback is then
selected only by the plan's two rules (saturation and the range of G ki). At the time-out the mean error was
0.6 of a code, and the two-code dither already tolerates a centre a code off.

The same trace then dithered about codes 131 and 130, read secant sums of 74 and 86 (G 1.34, register 1.25)
and set ki = 27, which is G ki / 256 = 0.11 with the model's G of 1.05. The lane locked at 22.26 us (codes
settled at 21.20 us), and N = 8 and 12 stayed at 19.16 and 19.28 us.

Checks at commit 4a0c9d3: ``python3 -m hipspan.logic_bench`` passed 12 of 12 cases (146 s of CPU),
``make -C rtl lint synth`` was clean and ``python3 -m pytest -q tests`` passed 282 tests.

The model bench was then run at every corner, ``signoff sim signoff/hipspan.toml model --corner tt,ss,ff -j 2``
at commit 4a0c9d3, 19:30 to 19:43 UTC (model with the logic in Icarus). No lane selected fallback in automatic
mode:

.. list-table::
   :header-rows: 1

   * - Run
     - lock_stochastic_us
     - lock_bangbang_us
   * - tt sample 1
     - 19.48
     - 11.70
   * - tt sample 2
     - 19.82
     - 11.38
   * - ss sample 1
     - 19.44
     - 11.20
   * - ss sample 2
     - 20.08
     - 12.14
   * - ff sample 1
     - 19.04
     - 10.56
   * - ff sample 2
     - 22.26
     - 11.80

Ff sample 2 at N = 16 keeps 2.7 us to the limit of 25 us, and most of its time goes to the centring walk.
Handing over from pull-in nearer the converter's centre would shorten it, but that was not tried.
