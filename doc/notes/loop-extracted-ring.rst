Loop on the drawn ring: one load on both converter inputs
=========================================================

Failure
-------

The first full run with the extracted ring and replica (``signoff run signoff/hipspan.toml`` in a clean
clone of commit 515701e) moved the converter's mid scale in the core (row core_offset) from -1 to -14 ps on
the schematics to:

.. list-table::
   :header-rows: 1

   * - Corner
     - core_offset_ps, samples 1 and 2
   * - tt
     - 15.32, 24.79
   * - ss
     - 33.62, 43.73
   * - ff
     - 37.18, 38.19

At ss sample 1 both held pre-runs read the converter at a rail after the phase step, calibration read
G = 1.28 popcounts a code (ki 24, kp 25), the settling run wandered over codes 98 to 103 and did not lock
(lock_corners), and the transistor run left its start code by 7 codes.

Cause
-----

The converter compares the replica's edge on ref_p, ref_n with the ring's edge on fb_p, fb_n. Before the
ring was drawn, every cell output carried the 32 fF wire estimate, so both sides carried one load. The
drawn ring's fb nets carry their extracted return route, 16.7 and 17.6 fF, and nothing outside the cell,
while the reference side kept its 32 fF route estimate beside 1.7 and 2.1 fF of port wiring in the ring
(net sums of the capacitance-only extraction of hs_ring, ``signoff extract signoff/hipspan.toml hs_ring``).
The lighter line side switched earlier than the reference side at the same skew.

Fix
---

The route from the ring's outputs to the output and divider taps and the converter is not drawn yet, like
the route from the replica. It now carries its own estimate, 15 fF a net (the reference route less the
drawn return route), in hs_core and in every bench that stands in for the core (line, injection, mux_path,
model). The fb nets then carry about 32 fF of wire, as the reference nets do.

Two ways to balance were tried with the held pre-runs alone (``HIPSPAN_LOOP_STAGE=held signoff sim
signoff/hipspan.toml loop --corner ss --samples 2``, schematic blocks with the extracted ring, commit 1f556ec
with hs_core changed in a copy):

.. list-table::
   :header-rows: 1

   * - Change
     - ss sample 1: core_offset_ps, G
     - ss sample 2: core_offset_ps, G
     - line at band 32, sample 1 (MHz)
   * - none (full run of 515701e)
     - 33.62, 1.28
     - 43.73, not read
     - not read
   * - reference route 15 fF
     - 4.80, 3.97
     - 41.10, 1.65
     - 765.58
   * - 15 fF on the fb nets (taken)
     - 6.24, 4.99
     - 28.52, 1.00
     - 740.38

Both bring sample 1 near the converter's middle. In sample 2 all held cycles after the phase step read the
converter at or near a rail (popcounts 31 11 0 0 and 31 0 0 0), so the figure interpolates between the
phase step's 84 ps and the next cycle and says only that the middle lies above 12 ps; the stdc bench finds
converter offsets of -21.7 to 12.1 ps over its samples (row converter_offset). The fb route was taken,
because it is the route that the core will have: the taps sit outside the ring. It slows the line by about
3% at band 32, which the range rows' margins hold.

The phase step in the converter's middle
----------------------------------------

In the CI rehearsal of commit 6461f47 (``bash .ci/run`` in a clean clone) only tt sample 1 and ss sample 1
locked. In the other four samples every held cycle after the phase step read the converter at or near its
lower rail (popcounts 0 to 15), and the middle was interpolated between the phase step's 75 to 86 ps, which
reads 31, and the nearest held cycle: 19.7 to 35.9 ps. Calibration's emulation then read G = 0.76 to 1.34
popcounts a code from the same pairs, so the settling runs ran at three to five times the gains that
hs_logic's calibration would set, and did not lock; the transistor runs left their start code by 6 to 20
codes.

Cause: the bench took the phase step as a point of the converter's curve. It is injected while the code
changes and only says on which side of the middle the skew lies.

Fix (commit f23d3be): the held cycles after the phase step alone give the middle and the gain. Where they
all lie on one side, the bench's third held run, which existed for that case, now runs: 25 ps beyond the
nearest held skew. Loop bench, ``signoff sim signoff/hipspan.toml loop --corner tt,ss,ff --samples 2`` on
f23d3be, extracted ring:

.. list-table::
   :header-rows: 1

   * - Sample
     - core_offset_ps
     - G (popcounts a code)
     - locked
     - dj_ps
     - start_code_moves
   * - tt 1
     - 4.95
     - 3.64
     - yes
     - 10.91
     - 2
   * - tt 2
     - 19.67
     - 0.76
     - no
     - none
     - 20
   * - ss 1
     - 6.97
     - 4.81
     - yes
     - 14.17
     - 1
   * - ss 2
     - 19.03 (third run at code 137)
     - 2.73
     - yes
     - 29.82
     - 2
   * - ff 1
     - 14.75 (third run at code 89)
     - 2.28
     - no, codes 107 to 109
     - 26.99
     - 1
   * - ff 2
     - 18.22 (third run at code 179)
     - 3.02
     - yes
     - 31.65
     - 1

Still open: at tt sample 2 both held pre-runs settle slowly (ratio 0.52 and 0.83 a cycle), and the settled
skews extrapolated from four cycles differ by 1.39 ps a code against about 4 in the other samples, so the
emulated calibration still reads G = 0.76 and the settling run does not lock. Longer held pre-runs or a skew
per code taken from the free-running slope and the fitted share are the candidates; neither has been run.
Where the middle lies 15 to 19 ps late, the replaced cycle carries it, and dj_ps is 27 to 32 ps (rows
deterministic_jitter, core_offset and converter_offset, pending).
