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

Draw 10 still reads 0.83 of the centred secant. Its dither sits at one of the two codes around the converter
centre, and with 8 ps a code that code can be up to 4 ps (half a threshold sigma) off centre. The fine code has
no finer step, and the skew of a cycle follows the code of that cycle only, so no sequence of integer codes
places the dither between two codes. How far a one-code secant about an off-centre code can fall was taken
from the plant's mean transfer (``Params.mean_popcount``) for 40 threshold draws at 8 ps sigma and 8 ps a code,
with the centre moved by -0.5 to 0.5 code in steps of 0.1:

.. list-table::
   :header-rows: 1

   * - Estimate of G
     - Against the centred one-code secant
   * - one-code secant about the code (the logic's)
     - 0.827 to 1.069
   * - the same, corrected by the square of the asymmetry of the two half secants
     - 0.861 to 1.099
   * - peak of a parabola through the secants about the code and its two neighbours
     - 0.849 to 1.137, and the codes two away saturate in up to every cycle

None of them keeps every draw within 15%, so the logic keeps the one-code secant of the plan. Draw 10 stays a
miss of the calibration case. It is set by the fine step of 8 ps against a threshold sigma of 8 ps in this case.

The larger of the secants about both codes of the pair, which this table lacks, keeps 200 draws of the mean
transfer within 15% (0.852 to 1.091).
Calibration now dithers about both codes (design note "Calibration about two codes"), and draw 10 passes.
