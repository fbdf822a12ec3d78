Alternating injection at ff sample 1
====================================

Failure: in the CI run of commit f61a5a3 the loop bench's transistor run at ff sample 1 (schematic,
``signoff run`` on the whole configuration) printed ``dj_ps = 612.19`` and ``period_dev_ps = 31.43`` with
``start_code_moves = 1``. The code alternated between 111 and 113, so the run passed start_in_lock, but the
loop was not in lock.

What the run shows
------------------

The skew at the multiplexer inputs alternated in sign from the first cycle on and grew until the converter
read a rail in every cycle (popcount 0 and 31 in turn). The integrator moved up and down by the same 186 LSB,
so the code stayed where it started.

.. list-table::
   :header-rows: 1

   * - Cycle
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
   * - Skew (ps)
     - +97.8
     - -136.4
     - +120.3
     - -157.7
     - +147.4
     - -193.8
     - +143.3
     - -185.4
     - +146.2
     - -190.9
   * - Fine code
     - 112
     - 113
     - 111
     - 113
     - 111
     - 113
     - 111
     - 113
     - 111
     - 113

A least-squares fit of each cycle's skew against the one before gives a slope of -1.04 around a fixed
point at -17.9 ps. An injection that resets the phase would give a slope near zero. Here a late ring edge is
followed by an early one that is slightly larger, so the fixed point is unstable and the skew settles into a
two-cycle swing that the converter's rails limit.

The output periods of cycles 4 to 10 (``transistor_periods.csv``) show the same swing. The replaced cycle is
272 to 281 ps short after a late ring edge (+143 to +147 ps) and 325 to 331 ps long after an early one
(-185 to -194 ps), about 1.7 to 1.9 times the skew where a clean injection would give once the skew. The
period that follows the replaced cycle is 31.4 ps short or 27.8 ps long, and the next one about 10 ps, so the
line needs three periods to settle after each jump. That period sets ``period_dev_ps``. The periods between
the injections are 1,247 to 1,250 ps, so the ring itself runs at 800 MHz at these codes.

The select window follows the ring's own edge, because the divider counts the line output. It closes
310 ps after the ring's own edge reaches the multiplexer input (the stand-in fit). With the ring edge early
by 136 to 194 ps, the window closed only 114 to 174 ps after the reference edge, against 416 to 465 ps in the
late cycles. In the early cycles the injected edge reached the line output 1,374 to 1,390 ps after the
reference edge, and in the late cycles 1,115 to 1,169 ps. The internal nodes of the multiplexer were not
saved, so it is not shown whether the early window close truncates the injection or whether the line's
delay cells carry the previous edge's state into the next period.

Cause
-----

The swing is a property of the circuit at ff: the injected edge moves the ring's phase by almost twice the
skew, so the injection overshoots. The bench made it visible in two ways. The transistor run started at the
free-running prediction, and its first comparison carries an 80 ps phase error on purpose, which is enough
to start the swing. Its judgement looked only at the code, which a swing between the rails leaves in place.

Fix
---

The bench now prints ``saturated_cycles``, the number of cycles from 4 to 10 in which the converter read a
rail, and gives ``dj_ps`` only when the code stays within two codes and no cycle is saturated. The held-code
pre-runs that set the transistor run's start code (design document, section Loop bench) reject a skew whose
change from one cycle to the next is 0.9 times the change before it or more, so a core that swings at a held
code gets no injected lock code. Its transistor run then starts at the free-running lock code, which keeps the
count and sign figures, and its ``dj_ps`` is void by the rule above (in the CI run of commit 8729ef5, ff
sample 1 swung between the rails in every cycle, with 0 count and 0 sign errors). This run's 612.19 ps and 31.43 ps are the figures of a swing, not
the deterministic jitter of a locked loop.

The circuit is open. A bench that injects at a set of skews with the code held and reads the next cycle's
skew would measure the slope at every corner, and a slope inside -0.5 to 0.5 is a reasonable design row.
Neither was run.

Held runs at ff and the island bleeds
-------------------------------------

A hand run of the loop bench at ff (``signoff sim signoff/hipspan.toml loop --corner ff``, both samples,
schematic, commit 085bc41) shows the same swing in both samples' held pre-runs. Sample 1 swung at codes 128
and 136 with ratios of -1.15 and -1.02 a cycle and no injected lock code. Sample 2 decayed slowly at codes
110 and 102 (skews 93.6, -105.9, 70.7, -96.0, 53.6 ps and 93.5, -82.2, 58.4, -60.2, 38.1 ps, ratios -0.90
and -0.83), so it gave an injected lock code of 97.9, and its transistor run stayed within one code of it
but read a rail in one cycle.

The poly drain bleeds and weak tail bleeds of the multiplexer (design note "Multiplexer path difference")
were tried on the held deck of sample 1 at code 128, with signoff's header and start-up file and the same
seed. They did not damp the swing: the skews read 187.7, 287.3, -99.1, -486.5 and 410.4 ps against 96.5,
-118.3, 124.6, -152.2 and 167.4 ps without them. The floating island is therefore not the cause.

The line's edges are slower at ff at the band that reaches 800 MHz (447 ps full-swing ramps against 344 ps
at tt), because the band is lower and the tail current smaller. A ring stage that starts an edge before its
node has settled from the last one crosses its threshold sooner, so an early injected edge comes out of the
line earlier still, and the periods after each jump in the transistor run show that memory. This is the
likely mechanism, but no run has isolated it. The circuit stays open.

Cause found
-----------

The injection testbench (design note "Injection share") reproduces the swing at a held code without the
loop: at ff the base multiplexer kept -1.050 and -0.881 of each injected skew at 800 MHz and -1.571 and
-1.136 at 400 MHz (``signoff sim signoff/hipspan.toml injection --corner ff``, schematic, samples 1 and 2,
an early version of the testbench with six injections). The cause is the memory of the ring's stages at
slow edges, as suspected above. An injected edge that comes early against the ring's own edge meets every
stage's output before it has settled from its last edge, so each stage passes it on sooner still, and the
line returns about twice the skew with the opposite sign. The window close and the island's charge move
the share by 0.15 at most. The multiplexer now keeps 47% of its tail on the feedback pair in the window,
which brings the share at ff to -0.173 and -0.044 at 800 MHz and -0.052 and -0.255 at 400 MHz (samples 1
and 2, commit 320f60c). In the loop bench at ff sample 1 the held pre-runs settle and the transistor run
meets no rail after its first correction (design note "Injection share", section In the loop).
