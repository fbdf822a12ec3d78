Bias disturbance on the drawn ring
==================================

Failure: the row bias_disturbance (the largest change of the one-period mean of vcn, vfn or vbp in the 3 ns
after a reference edge, transistor run cycles 4 to 10, at most 0.5 mV) was met in every sample in the CI runs
of e6ecabe, 795c85f and 16416b1 on the schematic ring, and missed on the drawn ring: 0.508 mV at ff sample 1
(``signoff sim`` on f23d3be), and in the CI run of 2331115 0.792 mV at ss sample 2 (on vfn, band 36, lock code
57) and 0.512 mV at ff sample 1 (on vcn). From 9666f5e on the row stood on the pending list, which the rule on
met rows does not allow.

Cause
-----

vcn and vfn carry only their diodes, the gates on them and their wire. The multiplexer's tails (w = 17 and 15
on vcn) and the replica's fine tail, which takes vfn directly (design note "Replica bias filter on vfn"),
switch at each reference edge and couple into both nets through their gate-drain capacitance (read from the
netlists; no run isolates one path). vfn is the weaker net: the fine diode's gm at ss is 0.21 mS at band 36
and fine code 32 and 0.37 mS at code 57 (operating points of the loop bench's line probe deck at ss sample 2,
with the capacitors below), so the kick grows at low fine codes. ss sample 2 locked at code 57 with 0.792 mV
on vfn, where the CI run of ec1ce1e locked it in band 35 at code 153 with 0.356 mV.

Fix
---

A 14 x 14 um MIM capacitor (about 0.4 pF, as on vbp) from each of vcn and vfn to ground in hs_bias, and the
same two in the drawn blocks' bench bias (benches/bench_bias.spice). A fine code step then settles on vfn with
a time constant of about 2.6 ns at band 36 and fine code 32 at ss and 5.2 ns at band 0 (0.55 pF, the capacitor
and an estimate of the net's own from its gate areas, over the diode's gm), within the 20 ns reference cycle;
the first vfn filter, whose 35 ns constant made the pre-run read the line slow, had 20 kohm in series.

Run
---

``make loop CORNER=ss`` (both samples, extracted ring, the netlists and loop bench of commit 5ea3dd2, nothing
else running): bias_move_mv 0.235 and 0.355 mV (0.350 and 0.792 mV in the CI run of 2331115), both locked,
dj_ps 3.96 and 3.65 ps. ``signoff run signoff/hipspan.toml --only spec`` in a clean clone of the same commit
then met the row in all six samples, 0.235 to 0.407 mV (0.407 mV at ff sample 1), and deterministic_jitter in
all six, 3.65 to 17.35 ps, with the stretch row at ss (3.65 and 3.96 ps against 8).

The tail bench's operating points, which a capacitor cannot move, moved too (fine_share_spread_bottom at ff
from 6.32% in the CI run of 2331115 to 5.39%), so the two capacitors changed the mismatch draws of the devices
that the netlists expand after them, and the figures of every sample moved with them: the lock codes at ss
went from 127 and 57 to 172 and 80, the chosen bands at ff from 40 and 38 to 41 and 40. The fall of dj_ps
(8.07 to 33.35 ps in the CI run of 2331115) is therefore not shown to be the capacitors' alone; a run with the
same draws (the capacitors as ideal elements) has not been made. core_offset (7.91 ps at tt sample 1 and 7.82
ps at ff sample 1), period_deviation (7.71 and 5.58 ps at ff) and model_vs_transistors (22.11 percent at ff
sample 2) are still missed in the same run.
