Converter common-path offset
============================

The converter's centre (the skew at a code of 15.5) and the sign arbiter's threshold both follow the
offset of the common path, which is made of the tap, edge gate and shaper of the reference side against
those of the line side. In the last stdc run on the present cells (five samples at tt, schematic) the centres
were -0.3/0.3, -6.5/-5.7, -6.8/-6.8, -2.3/-2.3 and -1.7/-2.5 ps. The sign thresholds were -4/-2, -11/-9, -5, -1 and -1 ps at
400/800 MHz, and sample 2 read one wrong sign at -10 ps.

Breakdown
---------

A scratch testbench holds the converter without its retime flops and drives both taps with the same edge
(zero skew, line at 400 MHz, 7.5 ns reference as in the stdc bench). It reads the 0.9 V crossing of each
tap and edge gate output and the falling 1.2, 0.9 and 0.6 V crossings of each ramp in the fourth
reference cycle. Each figure below is the line side minus the reference side, over 20 fixed seeds with the
kit's mismatch on (schematic, tt, ``ngspice -b`` on the scratch deck with ``set ngbehavior=hsa``).

=============================== ========= ==========
Part                            Mean (ps) Sigma (ps)
=============================== ========= ==========
taps (hs_d2s)                   0.7       2.7
edge gates                      1.0       2.1
shapers to the 1.2 V crossing   1.5       2.9
ramps at 1.2 V                  3.2       4.3
ramps at 0.9 V                  3.4       4.9
ramps at 0.6 V                  4.1       6.1
=============================== ========= ==========

The spread grows as the ramps fall, so part of the shaper's share is a slope difference (about 2.2 ps
sigma between the 1.2 and 0.6 V crossings, near 0.8% of the current) and not a delay. The kit models
mismatch as a threshold shift of sigma 3.36 mV um (nfet) and 5.86 mV um (pfet) over the square root of
the area. For short and narrow nfets this is scaled up further (about four times at 0.42/0.15).

Switching mismatch off in every cell but the shapers (mult=1e8 on the other cells' devices in a scratch
copy, third reference cycle, 12 seeds) left a shaper-only offset of up to 9 ps at the 1.2 V crossing. The
source's gate-source capacitance pulls vnb and the local bias down by about 70 mV when the switch closes,
and vnb is still recovering at the next edge of the 7.5 ns bench reference. In the worst seed the two local
bias nodes differed by about 2 mV just before the edge, which is about 2% of the ramp current. The cause
of that difference was not isolated.

The sign arbiter's NOR gates trip at 0.70 V in a DC sweep (the small arbiters at 0.92 V). In a transient
with two ramps of 2.2 mV/ps its outputs only leave ground once the inputs are below about 0.3 V, so the
sign decision is taken near the bottom of the ramps, where the slope difference of the two shapers has
added to the offset. A DC trip-point sweep of 40 instances gave a static offset sigma of 3.3 mV for the
former 6/0.6 pfets and 3/0.6 nfets (schematic, tt).

Trial
-----

One sizing was tried and is not kept. The sign arbiter had every device at twice its former width (pfets
12/0.6, nfets 6/0.6, an estimated 2.3 mV of static offset sigma by area). The shaper source was 110/1 (55 times the 10 uA
vnb diode) to hold the slope with the larger sign arbiter on both ramps, and the shaper input inverter was
2/4. The edge gate and hs_d2s were unchanged. The stdc testbench (``signoff sim signoff/hipspan.toml stdc
--corner tt``, five samples, schematic) gave the following figures. The centre is the skew at a code of
15.5, interpolated from stdc_codes.txt.

====== =========== ============= =================== =============== ============
Sample Gain        Reversals     Sign errors         Sign threshold  Centre
       (code/ps)                                     (ps)            (ps)
====== =========== ============= =================== =============== ============
1      0.575/0.625 0/0           0/0                 -3/-3           -0.2/1.0
2      0.575/0.625 1/0           1/1                 -11/-11         -5.5/-6.5
3      0.65/0.65   0/0           0/0                 -3/-7           -7.0/-7.0
4      0.725/0.725 0/0           0/0                 -1/-1           -3.2/-3.2
5      0.55/0.65   0/0           0/0                 1/1             0.3/-0.3
====== =========== ============= =================== =============== ============

Pairs are 400/800 MHz. The centres did not move, which agrees with the breakdown above because the trial
changed neither the taps nor the shaper bias. The sign thresholds did not come closer to the centres.
Sample 2 kept one wrong sign at -10 ps and gained a reversal at the first sweep point (code 8 at -20 ps,
7 at -18 ps at 400 MHz). The converter supply power rose from 1.14 to 1.23 to 1.25 mW. The cells are
therefore left as they were.

Next steps
----------

* The shaper's local bias must recover fully between edges, or the bias kick must be made smaller.
  Candidates are a lower filter resistance (a wider high_po resistor) and a switch placement or source
  gate area that draws less charge from the bias. This must be checked at the 20 ns reference as well,
  because the 7.5 ns bench reference leaves less time to recover.
* The sign arbiter should decide near the level where the small arbiters decide (about 0.9 V) and not at
  the foot of the ramp. Stronger pfets against the nfets raise its trip point. Its area then sets its
  own offset.
* The taps alone give 2.7 ps sigma between the two sides. A common-path sigma of 2 ps needs a change to
  hs_d2s, which is outside this work.
* The edge gates give 2.1 ps sigma between the two sides and have not been resized.

At the loop's reference
-----------------------

The stdc bench now runs at the 20 ns reference with vnb from hs_bias and the DACs at codes near lock. The
offset is printed as ``offset_ps``, the skew where the code crosses 15.5, and the specification's limit
for it is 6 ps in magnitude in every sample at every corner. The figures below come from ``signoff sim
signoff/hipspan.toml stdc --corner tt`` (five samples, schematic, the committed cells, which do not
include the attempt below). Pairs are 400/800 MHz.

====== =========== ========== =========== =============== ============
Sample Gain        Reversals  Sign errors Sign threshold  Offset
       (code/ps)                          (ps)            (ps)
====== =========== ========== =========== =============== ============
1      0.65/0.65   0/0        0/0         -1/-1           1.7/1.7
2      0.575/0.575 0/0        0/0         -9/-9           -5.5/-5.5
3      0.725/0.725 0/0        0/0         -3/-3           -6.5/-6.5
4      0.7/0.725   0/0        0/0         1/1             -2.5/-2.5
5      0.65/0.65   0/0        0/0         -1/1            -2.5/-3.0
====== =========== ========== =========== =============== ============

At ss and ff the first three samples each were run in the time available (``signoff sim signoff/hipspan.toml stdc
--corner ss --samples 3`` and the same with ``--corner ff``, schematic):

====== ====== =========== ========== =========== =============== ============
Corner Sample Gain        Reversals  Sign errors Sign threshold  Offset
              (code/ps)                          (ps)            (ps)
====== ====== =========== ========== =========== =============== ============
ss     1      0.65/0.675  1/1        0/0         1/-1            2.6/3.0
ss     2      0.625/0.625 1/1        0/0         -7/-7           -5.5/-5.5
ss     3      0.675/0.65  0/0        0/0         -5/-5           -7.0/-7.5
ff     1      0.625/0.625 0/0        0/0         -1/-1           1.0/0.5
ff     2      0.55/0.525  0/0        1/1         -11/-11         -7.0/-6.5
ff     3      0.65/0.65   0/0        0/0         1/1             -5.5/-5.0
====== ====== =========== ========== =========== =============== ============

The offset misses the limit in tt sample 3, ss sample 3 and ff sample 2. The reversals at ss are numerical
(design note "Converter reversals at ss").

The centres are close to those of the 7.5 ns bench with the ideal slew bias (-0.3, -6.5, -6.8, -2.3 and
-1.7 ps at 400 MHz), so neither the reference period nor the real bias moves the converter's own offset by
more than about 2 ps. Sample 3 misses the limit by 0.5 ps. The bench does not reproduce the +10 to +14 ps
with which the loop settled at tt, so that part of the loop's offset comes from outside the converter as
the bench drives it, for example from the different swing and slope of the replica cell's output and the
line at the two taps. That has not been measured.

Before the first reference edge vnb sits at its DC value of 0.785 V. Each ramp kick then leaves it higher
before the next edge, and it settles near 0.834 V with about 0.62 of the remaining step left after each
20 ns cycle. After the four settling cycles vnb is still about 10 mV low at the first sweep point (-20 ps),
where the code is far from 15.5, and within about 0.1 mV at the centre of the 400 MHz sweep (tt sample 1
of a hand copy of the deck, vnb 0.5 ns before each of the first eight edges).

Breakdown of sample 3
~~~~~~~~~~~~~~~~~~~~~

signoff's own deck of tt sample 3 was rerun by hand for six cycles with zero skew (the same mismatch draw,
with ``SPICE_USERINIT_DIR`` at signoff's start-up file). Each figure is the line side minus the reference
side at the 0.9 V crossing of each stage's output, less that of the stage before (schematic, tt).

==================================== ===============
Stage                                Line minus ref
                                     (ps)
==================================== ===============
taps (hs_d2s)                        3.4
edge gates                           2.4
shaper input buffer                  -1.2
ramp to 1.2 V                        0.2
ramp from 1.2 to 0.9 V               0.1
total at 0.9 V                       4.9
==================================== ===============

The rest of the -6.5 ps lies in the mean threshold of the 31 arbiters, whose sigma over 31 draws is about
1.4 ps. In this sample the taps and the edge gates set the offset, and the shapers do not.

Attempt 1 at the tap
~~~~~~~~~~~~~~~~~~~~

hs_d2s had its mirror pfets at 3/0.3 (from 1.5/0.15), the first restoring inverter at 2/4 (from 1/2), and
in a second step its tail at 3/1 (from 1.5/0.5), each four times the area or twice the width at the same
ratio. The input pair was left alone, because its gates load the line and the reference. The breakdown of
tt sample 3 then read 2.9 and 2.8 ps for the taps and 4.7 and 4.5 ps in total at 0.9 V, from 3.4 and
4.9 ps. The gain of about 0.4 ps does not bring the sample inside 6 ps, so the cell is left as it was. The
tap's remaining part must then come from the input pair or the output inverter, and the pair cannot grow
without more load on the line.

On the core's edges
~~~~~~~~~~~~~~~~~~~

The stdc bench now drives the reference tap from hs_refbuf and the replica cell and the line tap from a ring
cell at a held code, each with the core's loads (design note "Converter on the core's edges"), and judges the
offset against the skews measured at the taps. No cell was changed. The offsets of the five samples are given
below against those of the bench with ideal 80 ps edges at the same reference (the CI run of e6ecabe and the
runs listed above). Pairs are 400/800 MHz, schematic, ``signoff sim signoff/hipspan.toml stdc --corner C -j 2``
on commit a19a5e1, five samples a corner. The notes hold no per-sample offsets of the earlier bench for ss
and ff samples 4 and 5.

====== ====== ================ ===================
Corner Sample Offset, ideal    Offset, core's
              edges (ps)       edges (ps)
====== ====== ================ ===================
tt     1      1.7/1.7          3.3/9.3
tt     2      -5.5/-5.5        -20.6/-3.1
tt     3      -6.5/-6.5        -9.3/1.1
tt     4      -2.5/-2.5        5.5/8.6
tt     5      -2.5/-3.0        8.1/9.1
ss     1      2.6/3.0          7.8/13.4
ss     2      -5.5/-5.5        -10.0/3.1
ss     3      -7.0/-7.5        -4.8/3.2
ss     4                       7.7/9.8
ss     5                       8.7/10.7
ff     1      1.0/0.5          1.2/4.6
ff     2      -7.0/-6.5        below -21.5/-6.9
ff     3      -5.5/-5.0        -9.5/-0.9
ff     4                       2.9/3.0
ff     5                       10.9/8.5
====== ====== ================ ===================

Two parts can be told apart. At 800 MHz the offset moved later by 2.4 to 12.1 ps at tt (8.1 ps on average),
which is near the 9.7 ps that the held pre-runs of the core read in one tt sample (the other read 27.9 ps,
design review M21). A mismatch draw follows the deck, so single samples of the two benches can't be paired. The
edges at the taps are not alike. At tt sample 1 and 800 MHz the reference's differential edge takes 389 ps
from 10 to 90% with 5.2 mV/ps at the crossing and ref_p rises to 1.80 V, while the line's takes 373 ps with
6.0 mV/ps and fb_p rises to 1.76 V. At 400 MHz the line has not finished the falling edge half a period
before, so its differential swing before the edge is -0.66 V against -0.97 V on the reference side. The
replica cell is driven by the reference buffer's full-swing CMOS edges once a reference cycle, and the ring's
last cell by a cell that switches every half period, so the two taps see edges of other swing, common mode
and slope.

At 400 MHz, where coarse code 8 gives slow edges, the spread between samples grows (tt sample 2 reads -20.6 ps
at 400 MHz against -3.1 ps at 800 MHz), because the same threshold mismatch in the taps and edge gates is
divided by a smaller slope. A stage-by-stage breakdown on the new bench was not run.

The row is missed in 6 of 10 figures at tt, 7 of 10 at ss and 5 of 10 at ff. The offset in the core can't be brought within
6 ps by the converter's own cells alone while its two taps see different edges. The reference side would have
to be driven as the line is (the replica cell fed from a cell-like stage and not from CMOS inverters) or the
taps made insensitive to swing and common mode, and the 400 MHz spread needs larger tap and edge-gate devices.
Neither was tried here.
