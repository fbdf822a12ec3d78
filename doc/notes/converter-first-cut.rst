Converter first cut
===================

Faults met while the converter was built (stdc bench, tt with mismatch).

With the shaper's switch below its current source and no decoupling, the source's gate-source capacitance
pulled the shaper bias down and the ramps ran about ten times too slow. With the switch above the source,
the source's drain capacitance took most of the swing in one charge-sharing step. The switch is below the
source again, and the bias is filtered by a local resistor and a MIM capacitor. A pfet decoupling capacitor
was tried first, but at vnb it sat at threshold, so the bias still swung by 130 mV and the two ramps slowed
by different amounts.

The converter's offset (the skew at a code of 15.5) reached +20 ps in one sample against a budget of 8 ps.
Measured contributor by contributor in that sample, the taps gave -12 ps, the edge gates -10 ps and the
shapers -8 ps. The differential-to-CMOS converter's second inverter had its trip point on the slow top of
the swing and now trips at mid rail. The edge gate's master NOR charged the node on the timing path slowly
and is now larger. The shaper's source is 45 times the 10 uA diode and the ramp reaches mid rail about 900 ps
after the edge instead of 1,370 ps. Five samples at tt now lie within 7 ps.

With ngspice's default truncation tolerance, codes fell by up to four between neighbouring skews, which
is a numerical artefact. The bench sets trtol = 1, and trtol = 3 still gave four false reversals.

The first skew point read a code of 31 because the reference gate came out of the DC solution already set
and the shaper bias takes several cycles to settle. The reference clock starts high, and four cycles run
before the sweep.

Open: the bench takes about 14 CPU-minutes a run against a target of 8, and the sign arbiter's own offset
has not been measured on its own. Its threshold in the bench lies 2 to 5 ps from the converter's, against a
target sigma of 3 ps.
