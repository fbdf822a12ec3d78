Injection share in the model and the stand-in
=============================================

With the code held, the skew at the multiplexer inputs after an injection keeps a share of the skew before
it. An ideal injection resets the ring's phase (share 0). The first loop's held pre-runs read -0.19 to -0.32
at tt at N = 16, -0.83 to -1.15 at ff and -1.02 at N = 8 in tt sample 1 (design notes "Alternating injection
at ff sample 1" and "Loop at N = 8"). The model and the settling run's stand-in injected ideally, so they
described a loop that the transistors do not build. Both now carry the share that the circuit has.

Model
-----

The skew x at reference edge k follows

    x[k+1] = s x[k] + (N P - T_ref)

where s is the injection share and P the line period at the code of that cycle. The plant moves the injected
edge from the reference edge by s times the ring's own skew. The phase error therefore obeys
e[k+1] = s e[k] + (code term), and the open loop carries 1 / (1 - s z^-1) in place of the ideal reset's 1,
whatever the delay of the code term. The continuous-time linearisation keeps the same factor with
z = exp(sT), because the share acts through one reference period, which is a pure delay there too. Only the
accumulator is approximated, as before, so model_vs_linear stays a check of that approximation alone.

Calibration correlates the end of each eight-cycle hold, where a code's skew has settled to step / (1 - s).
The model's calibrated G is read at that held step, so the scaled gains carry the factor 1 - s and the loop
gain at low frequency stays at its calibrated G Ki (0.14 with two cycles of delay, 0.12 with three). What the share changes is the shape. A negative share adds phase
lead below the crossover and gain toward the Nyquist rate, where the plant's gain is 1 / (1 + s). With gains
scaled by calibration and two cycles of delay, s = -0.5 raises the phase margin from 84.9 to 87.6 deg and lowers the gain margin from
13.4 to 10.9 dB. At |s| of 1 or more the plant's pole z = s lies on or outside the unit circle, a held code
never settles, and the model gives no loop figures.

The share is a function of the line frequency in the model, interpolated between the measured points and held
at the nearer end outside them.

Share decks in the model bench
------------------------------

The model bench measures the share at the lock points of N = 8 and N = 16, the two ends of the range, in decks
of its own (``share_8`` and ``share_16``). Each holds hs_line with hs_refbuf, the replica cell with the core's
replica bias filter, the divider on its own tap with the multiplexer as its select load, and the core's taps
(output, divider and converter on the line, two dummies and the converter on the reference), each loaded by
5 fF. The converter itself is left out. The divider runs at a ratio of 8 at both points, which at 800 MHz gives
a 10 ns reference, because the ring's memory of an injection has faded within three line periods.

A free-running pass finds the first window after 6 ns, the line period and the reference path's delay. The
injected pass repeats it up to its first reference edge, which leads the ring's own edge by 80 ps, and then
injects five times at eight line periods. The share is the least-squares slope of each skew against the one
before (``hipspan.model.injection_share``). Both passes at both points took 42.6 to 93.3 s of CPU a run, and
the whole bench 146.2 to 228.8 s against the plan's 300 s.

Runs
----

``signoff sim signoff/hipspan.toml model --corner C -j 2`` at tt, ss and ff, both samples, commit 20cc038
(model fitted to the schematic).

.. list-table::
   :header-rows: 1

   * - Run
     - Share at N = 8
     - Share at N = 16
     - Bandwidth (MHz)
     - Phase margin (deg)
     - Linear error (%, deg)
     - Lock, stochastic (us)
     - Lock, fallback (us)
     - CPU (s)
   * - tt sample 1
     - -1.121
     - -0.358
     - none
     - none
     - none
     - 40.00
     - 40.00
     - 181.9
   * - tt sample 2
     - -0.562
     - -0.328
     - 1.265
     - 86.79
     - 0.13, 0.01
     - 21.02
     - 40.00
     - 187.8
   * - ss sample 1
     - -0.200
     - -0.401
     - 1.255
     - 86.41
     - 0.13, 0.01
     - 22.36
     - 11.20
     - 146.2
   * - ss sample 2
     - -0.151
     - -0.252
     - 1.383
     - 85.29
     - 0.16, 0.01
     - 20.20
     - 12.14
     - 155.0
   * - ff sample 1
     - -1.195
     - -1.169
     - none
     - none
     - none
     - 40.00
     - 40.00
     - 228.8
   * - ff sample 2
     - -1.154
     - -0.874
     - none
     - none
     - none
     - 40.00
     - 40.00
     - 228.7

The shares agree with the loop bench's held pre-runs of the whole core, although no figure is compared,
because each deck draws its own devices: -0.33 to -0.36 against -0.19 and -0.32 at tt at N = 16, -1.12 and
-0.56 against -1.02 and -0.61 to -0.63 at N = 8 at tt, and -0.87 to -1.20 against -0.83 to -1.15 at ff. The share is
largest in magnitude at the low bands at ff and at tt sample 1.

Where the share at a ratio is -1 or beyond, the bench prints no loop figures, so loop_bandwidth, phase_margin
and both model_vs_linear rows are not measured at tt sample 1 and at ff. At ff sample 2 at N = 16 (share
-0.87) calibration reads G at 0.55 and hands the loop to fallback. Where figures are given, the sampled loop
and its linearisation agree to 0.16% and 0.01 deg.

Fallback pull-in against a negative share
-----------------------------------------

lock_time_fallback misses at tt sample 2 (40 us at N = 12, share -0.47), which met it with the ideal
injection (10.56 to 12.14 us over the six samples in the CI run). Fallback pull-in ends at the first valid
sign reversal. An injection that overshoots reverses the sign by itself while the code is still far from the
lock code. The bang-bang loop then reads the same sign for more than 64 cycles while it walks back, which
counts as loss of lock, and the sequence starts again. An analysis run of
``hipspan.harness.cold_start`` on that sample's fitted blocks with the share set by hand (not a figure of the
bench) locked in fallback at N = 12 in 10.4 us at shares 0 and -0.2. At -0.35 it lost lock once and locked at
20.7 us, and at -0.47 and -0.6 it did not lock within 40 us.
The injection share that the plan allows (0.5 in magnitude) is therefore not enough for this pull-in, and the
fallback pull-in's end needs a criterion that an alternating skew does not meet, such as two reversals of the
mean of two cycles. Pull-in in fallback now ends at a second reversal at least 3 codes from the first (design
note "Fallback pull-in with a positive injection share").

Share with three cycles of delay
--------------------------------

The share was written for any delay of the code term. An analysis with ``hipspan.model.analyse`` at three
cycles of delay (not a bench figure), with G Ki = 0.14 and G Kp = 0.125 scaled by 1 - s as calibration
scales them, gives 1.576 MHz and 76.8 deg at share 0 and 1.479 MHz and 78.8 deg at -0.35. From -0.4 on the
closed loop stays within 3 dB up to the Nyquist rate, so the bandwidth reads 25 MHz, and at -0.5 it peaks by
2.98 dB there. With an odd delay the open loop is real and negative at the Nyquist rate, at
-(G Ki / 2 + G Kp) / (1 + s), which is -0.585 at -0.5 and leaves a gain margin of 4.7 dB. The gain margin
that ``loop_figures`` prints (11.6 dB) misses that point, because it lies on the end of the frequency grid.
A share of 0.5 in magnitude is therefore not enough at three cycles of delay unless G Kp is lowered.

Stand-in of the settling run
----------------------------

The stand-in (hs_osc_b) moves its injected edge from the reference by SHARE times the ring's own skew, as the
plant does. The loop bench fits SHARE to the last three skews of both held pre-runs with one share and an offset
for each code. The code changes at the first edge of a pre-run and the fine DAC settles over about 35 ns, and
a fit that kept the second skew read -0.15 at tt sample 2 against the pre-runs' own -0.37 and -0.43. At tt
the fit gave -0.252 (sample 1) and -0.401 (sample 2), and both settling runs locked (design note "Model
against the settling run"). The step comparison reads
SHARE from the stand-in's top and fits the line offset with the share, since a skew offset o shows in the
trace as (1 - s) o. A stand-in top without SHARE ran the oscillator's default, the ideal injection, so the
settling trace of tt sample 1 in the test data still gives 12.50%.

That fit was later changed to every skew but the first of each held pre-run. The vfn node settles within
about 3 ns of the code change in the held pre-runs of the CI run of b044d8f, and at ff sample 2 the last
three skews moved only by the wobble of the edge reading, which the fit turned into a share of -0.964
(design note "Settling run at the calibrated gains").

Limits of the model
-------------------

The share is measured at one skew of about 80 ps and applied linearly over the whole window. The held runs at
ff show odd and even cycles that differ (residuals of 10 to 42 ps), so the share at larger skews is not known.
Between N = 8 and N = 16 it is interpolated over the line frequency.

Share deck off frequency at ff sample 2
---------------------------------------

Failure: in the CI run of b044d8f (and the rehearsal of 94b2131) the model bench's share deck at the N = 8
lock point of ff sample 2 ran at 483.5 MHz where the model's own line deck runs at 400 MHz at the same code
(band 6, fine 192), and read a share of -0.933. The loop figures of that sample then give 25 MHz of bandwidth,
and both lock times read 40 us. The two decks draw other devices at one seed, and a 20% difference at one
code is the fine tuning's sensitivity to mismatch that the line bench showed in a fourth ff sample (pending
row fine_sensitivity_mismatch). Not mended: the fine tails run in weak inversion, and raising their overdrive
changes hs_delay_cell, which the next milestone draws.
