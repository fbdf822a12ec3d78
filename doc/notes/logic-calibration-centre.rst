Calibration dither off centre
=============================

Gain calibration first froze the filter at ``(integ + 128) >> 8``. The filter stores code c as c * 256 + 128
and drives the truncated sum, so this rounding added half a code, and the dither sat on one side of the
converter's centre and read G low.

Run: ``python3 -m hipspan.logic_bench calibration`` (RTL with the model, N = 8, ten threshold draws at 8 ps
sigma and 8 ps a code). The dither centre sat -3.6 to -6.8 ps from the converter centre in every draw, always
on the same side, and G read 0.62 to 0.91 of the slope about the centre.

First fix: freeze at the integrator's upper byte. The same case then put the centre -2.6 to 7.0 ps from the
converter centre, and draws 6 and 10 (G 8.4 and 10.4) selected fallback on the saturation rule. With kp = 2
the loop alternates between two codes by moving its integrator across a code boundary, so the upper byte is
either of the two codes whatever the mean.

Second fix: the centre is the mean fine code over the same 32 cycles that met the half-code rule, rounded.
The same case then put the centre -3.9 to 2.9 ps from the converter centre, no draw failed on saturation,
and G read 0.959 to 1.012 of the slope over its own dither.
