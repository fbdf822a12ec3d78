Converter on the core's edges
=============================

The stdc bench drives the converter's taps from the stages that drive them in the core, with the core's
loads on both sides. Before this change both taps were driven from ideal sources through 1 kohm with 80 ps
edges, while the replica cell and the ring give edges of 344 to 447 ps full swing, and the bench centred at
-7.5 to 3 ps while the held pre-runs of the core found the mid scale at -0.9 to 28.6 ps of skew (design review
M21).

Bench
-----

.. list-table::
   :header-rows: 1

   * - Side
     - Driver
     - Load
   * - reference
     - pad source with 0.2 ns edges through 100 ohm (as in the loop bench), hs_refbuf, and a replica
       hs_delay_cell on vcn and vbp through the replica bias filter of hs_core (20 kohm high-po resistor and a
       20 x 20 um MIM capacitor on each)
     - the converter's reference tap, two dummy hs_d2s, the reference pair of an hs_mux
   * - line
     - line source with 100 ps edges through 100 ohm, two inverter stages on each side (1.5/3 and 4/8 um, the
       sizes of the reference buffer's drivers), an hs_delay_cell standing for the third ring cell, and the
       fourth ring cell with its outputs crossed as in hs_line
     - the converter's line tap, the output and divider hs_d2s, the feedback pair of the same hs_mux
   * - bias
     - hs_bias with both DACs at coarse 12 (400 MHz) or 45 (800 MHz) and fine 100, vnb from hs_bias
     - the gates of the two ring cells that are left out (170, 20 and 50 fF on vcn, vfn and vbp)

The multiplexer's select is held high, as it is inside the window. The figures below were taken with the
multiplexer of the first loop, in which the reference pair then took the whole tail and the feedback pair was
cut off. With the multiplexer that keeps 47% of its tail on the feedback pair (design note "Injection
share"), both pairs load both sides, and the bands moved with the range budget, so the bench now holds coarse
12 and 45 for the codes near 400 and 800 MHz at tt (8 and 54 before). Its outputs carry 25 fF each for the first ring cell's input pair. refclk now
comes from hs_refbuf, so the edge gates and retime flops are clocked as in the core, and 10 fF stands for the
divider's reference inputs. The line source sends two periods a reference cycle, and the edge that the gate
passes is the second rising edge, so it follows a falling edge half a line period before it, as in the ring.
The whole ring was not simulated, because its devices are evaluated at every time step of the converter's
edges. The added stages are 112 MOSFETs against about 1,100 in the converter, bias and DACs, and the two
inverters that drove refclk before are gone.

Each line frequency is one transient from its own operating point: four settling cycles at zero skew and the
skew points, 21 in 2 ps steps when the figures below were taken and 18 since the sweep steps 4 ps beyond
11 ps (design note "Run time of the stdc bench", section "Sweep steps"). The codes are no longer changed in the middle of a run, because the replica
filter's 16 ns time constant would need about four more cycles to settle after a coarse step.

Skew at the taps
----------------

The skew is the line's differential crossing (fb_p - fb_n) minus the reference's (ref_p - ref_n), which is how
the loop bench measures it in the core. It can no longer be set at the taps, because the line path is 53 to 75 ps longer than the
reference path at 400 MHz and 37 to 44 ps shorter at 800 MHz (tt), and both move with corner and mismatch. The deck therefore stops twice in each run. At cycle -2 it measures the skew
at the taps against a first guess of the line source's delay and moves the line source by the difference,
and at cycle 0, with the skew then near zero, it measures and moves it again. The second step is needed
because the multiplexer's kick on the shared line bias moves the line path by about 2 ps as the line edge
nears the reference edge.

The skew at the taps still lies up to 1.94 ps from its point (ff sample 5), with the cycle before it and with the
integration error of the step at trtol 1 (design note "Run time of the stdc bench"). hipspan/stdc.py therefore
reads the crossings of every skew point from the tap waveforms that the deck writes, and judges every figure
against those measured skews. A point more than 4 ps from its place, or a sweep whose measured skews do not
rise, voids the figures of that frequency, because then the calibration has failed. The sweep's end points lie
at -21 and +21 ps, so that the measured skews span the -20 to +20 ps over which converter_gain is taken.

Figures
-------

``signoff sim signoff/hipspan.toml stdc --corner C -j 2`` at tt, ss and ff, one corner at a time, five samples
each, on commit a19a5e1 (schematic). Pairs are 400/800 MHz. The tap skew error is the largest distance of a
measured tap skew from its point, and the CPU is that of the whole run, two runs at a time on a machine that
ran other simulations.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sample
     - Gain (code/ps)
     - Reversals
     - Sign errors
     - Sign threshold (ps)
     - Offset (ps)
     - Tap skew error (ps)
     - CPU (s)
   * - tt
     - 1
     - 0.613/0.597
     - 0/0
     - 0/0
     - -1.0/6.6
     - 3.3/9.3
     - 1.46/0.72
     - 461
   * - tt
     - 2
     - 0.378/0.614
     - 0/0
     - 6/0
     - -23.1/-4.8
     - -20.6/-3.1
     - 0.71/1.21
     - 471
   * - tt
     - 3
     - 0.578/0.639
     - 0/0
     - 0/0
     - -5.1/5.4
     - -9.3/1.1
     - 0.83/0.49
     - 377
   * - tt
     - 4
     - 0.714/0.689
     - 0/0
     - 0/1
     - 9.1/11.6
     - 5.5/8.6
     - 0.83/0.78
     - 401
   * - tt
     - 5
     - 0.639/0.630
     - 0/0
     - 1/1
     - 11.0/11.2
     - 8.1/9.1
     - 0.55/0.40
     - 347
   * - ss
     - 1
     - 0.624/0.558
     - 0/0
     - 0/0
     - 5.4/11.1
     - 7.8/13.4
     - 0.77/0.71
     - 329
   * - ss
     - 2
     - 0.590/0.706
     - 0/0
     - 1/0
     - -11.1/0.9
     - -10.0/3.1
     - 0.52/0.59
     - 352
   * - ss
     - 3
     - 0.703/0.674
     - 0/0
     - 0/0
     - -1.1/6.9
     - -4.8/3.2
     - 0.47/0.54
     - 326
   * - ss
     - 4
     - 0.663/0.673
     - 0/0
     - 1/2
     - 11.3/13.4
     - 7.7/9.8
     - 0.56/0.71
     - 347
   * - ss
     - 5
     - 0.642/0.634
     - 0/0
     - 1/1
     - 12.9/12.4
     - 8.7/10.7
     - 0.83/0.80
     - 386
   * - ff
     - 1
     - 0.580/0.575
     - 0/0
     - 0/0
     - -0.8/2.7
     - 1.2/4.6
     - 1.30/0.45
     - 468
   * - ff
     - 2
     - 0.325/0.560
     - 0/0
     - 6/1
     - -22.8/-11.7
     - below -21.5/-6.9
     - 1.00/0.87
     - 468
   * - ff
     - 3
     - 0.592/0.626
     - 0/0
     - 0/0
     - -5.5/2.9
     - -9.5/-0.9
     - 1.34/0.60
     - 506
   * - ff
     - 4
     - 0.670/0.668
     - 0/0
     - 0/0
     - 6.9/8.8
     - 2.9/3.0
     - 1.80/0.40
     - 476
   * - ff
     - 5
     - 0.602/0.603
     - 0/0
     - 2/0
     - 13.5/9.1
     - 10.9/8.5
     - 1.94/0.54
     - 438

At ff sample 2 and 400 MHz the code stays above 15.5 from -21.5 to 21.7 ps, so the offset lies below the
sweep and offset_ps is not printed, which fails the row.

Against the bench with ideal 80 ps edges (README and design note "Converter common-path offset"), the gain
stays above 0.2 code/ps in every sample, but it falls to 0.378 and 0.325 code/ps where the offset leaves the
sweep (tt and ff sample 2 at 400 MHz), because the code sits at a rail over part of it. The reversals of ss
samples 1 and 2 and ff sample 5 are gone. They were numerical (design note "Converter reversals at ss and
ff"), and the new stimulus changes the time steps, so their absence at trtol 1 is not a proof that the
integration error is smaller. The offset moves later at 800 MHz by 8.1 ps on average at tt and spreads
further at 400 MHz, and the sign arbiter follows it. It now reads wrong signs at 10 ps or more in tt samples
2, 4 and 5, ss samples 2, 4 and 5 and ff samples 2 and 5, against none before. The cause is in the design note
"Converter common-path offset", section "On the core's edges".

converter_gain and converter_monotonic are met at every corner. converter_offset is missed in 18 of 30
figures and sign_polarity in 8 of 15 samples, and both stay on the pending list.

The bench took 347 to 471 s of CPU a run at tt, 326 to 386 s at ss and 438 to 506 s at ff, against the
plan's 360 s. The earlier bench took 372 to 533 s in the CI run of e6ecabe and 143 to 239 s in that of
16416b1, on a machine whose load moves CPU time about threefold (design note "Run time of the stdc bench").
The 112 added MOSFETs, two more line edges a cycle and three more settling cycles add to each run's work.

Offset in the core
------------------

The loop bench prints the converter's mid scale in the core from its two held pre-runs as ``core_offset_ps``
(hipspan/core_offset.py), judged by the row core_offset within 6 ps at tt, ss and ff in both samples. Every
cycle of both runs gives one pair of the skew at the multiplexer inputs and the popcount registered at the next
reference edge. The pairs are sorted by skew and the crossings of 15.5 interpolated as in the stdc bench. The
pairs must lie on both sides of 15.5, and those above it at a later mean skew than those below, or no figure is
printed. The lock code of the transistor run is still taken from the same mid scale.

``signoff sim signoff/hipspan.toml loop --corner tt --samples 2 -j 1`` on commit 2b9d903 was stopped once
sample 2's held pre-runs had printed (schematic, 559 s of CPU for the two held pre-runs). Sample 1, ss and
ff were not run.

.. list-table::
   :header-rows: 1

   * - Held code
     - Skew (ps)
     - Popcount
   * - 75
     - 89.90, -50.25, -5.94, -13.14
     - 31, 0, 3, 1
   * - 67
     - 89.85, -28.39, 13.96, 6.87
     - 31, 0, 12, 8

core_offset_ps was 27.94 ps, the 27.9 ps that the repeated CI run read at tt. No held cycle settled near
mid scale, so the crossing is interpolated between 13.96 ps (12) and the 89.85 ps of the phase step (31), and
only a mid scale later than 14 ps is certain. At 800 MHz the stdc bench on the core's edges reads 9.3 ps or
less at tt, so the core adds to the converter's offset as this bench drives it. The held pre-runs differ from
the bench in the multiplexer's switching select, the divider's window and the loop's own line edges, and which
of these sets the rest was not measured.
