Settling run at the calibrated gains
====================================

Failure: in the CI run of b044d8f and in ``signoff sim signoff/hipspan.toml loop`` at ss and ff on commit
36e1198 (schematic, settling run with the stand-in line) lock_corners missed in two of six samples.

- ff sample 2 swung between the converter's rails with the code on 78 to 80. Its stand-in kept -0.964 of each
  skew. The transistor run of the same sample, started at code 79, held the code within one code and read
  popcounts 13 to 18, so the core does not swing.
- ss sample 1 settled with its code on 107 to 109, three values where lock allows two adjacent ones.

Cause
-----

The share of -0.964 was fitted to the wobble of settled skews. Each held pre-run holds its code for four
cycles after the 80 ps phase step, and the share was fitted to the skews from the third cycle on, as the
fine DAC was thought to settle over about 35 ns after the code change. In the held pre-runs of the CI run of
b044d8f, vfn settles within about 3 ns. At ff sample 2 the skew had already settled after the first
injection (80.59, -30.65, -32.04, -34.32 and -32.44 ps at code 88), so the skews that the fit kept moved by
the 1 to 2 ps to which the core's edges are read (a time step of 25 ps). The same wobble gave a ratio of
-1.15 at code 80, so that run counted as not settled and no injected lock code was found.

The settling run's gains were fixed at ki 12 and kp 10 for G = 3 popcounts a fine code. The held pre-runs
read G = 1.37 to 5.53 over the six samples (below), so G Ki ran from 0.06 to 0.26 where calibration sets
0.12. At ss sample 1 (G = 3.75) G Ki was 0.18 and G Kp 0.15, and with three cycles of delay the quantised
loop's limit cycle reached a third code.

Fix
---

- A held pre-run whose last two steps are below 3 ps has settled at its last skew, and no ratio is taken
  from those steps.
- The stand-in's share leaves out only the first skew of each held pre-run, the phase step, which is
  injected while the code changes and at a skew where the injection keeps more.
- The settling and transistor runs take the gains that calibration sets for the G that the held pre-runs
  read: half the popcount difference one fine code either side of the converter's mid scale, interpolated
  between the held cycles sorted by skew, and ki = 0.12 * 256 / G and kp = 0.125 * 256 / G rounded. The
  first eight cycles run at four times these, at most 63. The step comparison follows odd gains through the
  integrator's hidden lowest bit.

Results
-------

``signoff sim signoff/hipspan.toml loop --corner C`` at tt, ss and ff (schematic, settling run with the
stand-in line for ``locked``, transistor run for dj_ps), on the working tree of this change:

.. list-table::
   :header-rows: 1

   * - Corner and sample
     - G (popcounts a code)
     - ki, kp
     - share
     - locked (codes)
     - dj_ps
     - start_code_moves
     - step_error_pct
   * - tt, 1
     - 5.53
     - 6, 6
     - 0.437
     - 1 (87, 88)
     - 12.13
     - 2
     - none (cycle 13)
   * - tt, 2
     - 2.55
     - 12, 13
     - 0.339
     - 1 (117, 118)
     - none
     - 3
     - none (cycle 39)
   * - ss, 1
     - 3.75
     - 8, 9
     - 0.314
     - 1 (107, 108)
     - 12.39
     - 1
     - 4.00
   * - ss, 2
     - 3.07
     - 10, 10
     - 0.300
     - 1 (99, 100)
     - 10.35
     - 1
     - 0.37
   * - ff, 1
     - 2.35
     - 13, 14
     - -0.003
     - 1 (126, 127)
     - 13.56
     - 2
     - 33.33
   * - ff, 2
     - 1.37
     - 22, 23
     - 0.043
     - 1 (70, 71)
     - 16.91
     - 1
     - 8.70

lock_corners is met in all six samples. A first run of this change fitted the share to every held skew
(0.528 at tt sample 1, 0.141 at ff sample 1); tt sample 1 then dithered over a twelve-cycle limit cycle
whose last 32 cycles averaged a converter error of 0.59, and did not lock.

Still open
----------

At tt the step comparison stops where the settling run's integrator skips one update (cycle 13 in sample 1,
cycle 39 in sample 2): the clock edge is in the waveform, but neither the reading register nor the
integrator of the co-simulated filter moves, and the next update follows the filter's arithmetic again. The
cause in the co-simulation is not found, and model_vs_transistors stays listed. ff sample 1 compares at
33.33 %, because the integrator moves only 156 LSB after the second step (the model by 52 LSB more). The transistor run at tt sample 2 left its
start code by 3 codes, so it gives no dj_ps.
