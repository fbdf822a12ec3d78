Calibration case against the gain rule
======================================

The logic bench's calibration case (N = 8, ten threshold draws at 8 ps sigma and 8 ps a code) expects every
draw to stay stochastic with G within 15% of the converter's slope at its centre. Two rules of the register
map stand against that for some draws, and the logic keeps both.

The gains are integers. For G between 11.52 and 12.8 no ki in 1 to 63 puts G ki / 128 inside 0.1 to 0.18
(ki = 1 gives 0.090 to 0.100, ki = 2 gives 0.180 to 0.200), and the rule then selects fallback. The plant's
slope in this case spans 9.32 to 12.31 codes a fine code, so some draws fall in that gap.

The dither moves the code by one code each way, which at 8 ps a code is one threshold sigma. G is the secant
over that span, and for thresholds spread as a normal distribution the secant over plus and minus one sigma is
0.86 of the slope at the centre, before any centring error.

Attempts, each run as ``python3 -m hipspan.logic_bench calibration`` (RTL with the model):

1. Freeze at the integrator's upper byte instead of rounding it up: 3 of 10 draws in fallback (draw 1 at
   G = 11.625 in the gap, draws 6 and 10 on saturation), G read 0.82 to 1.00 of the centre slope.
2. Centre on the mean code of the centred window: 1 of 10 in fallback (draw 1, G = 11.625, in the gap),
   G read 0.83 to 1.00 of the centre slope and 0.959 to 1.012 of the secant over its own dither. Draw 10
   reads 0.83 (9.75 against 11.79).

3. The filter's gains in steps of 1/256 instead of 1/128 (a 17-bit integrator, ki and kp doubled for the same
   loop, a ki of 1 refused so that the largest accepted G stays 23.04): no draw in fallback, draw 1 at
   G = 11.6 reads ki = 3 and kp = 3, G read 0.83 to 1.00 of the centre slope. Draw 10 still reads 0.83
   (9.75 against 11.79), ``python3 -m hipspan.logic_bench`` at 05:41 UTC.

With steps of 1/256 every G from 0.41 to 23.04 has a ki that puts G ki / 256 within 0.1 to 0.18, so the gap is
closed. The reading of draw 10 is recorded in the design note "Calibration dither off centre", and its fix
in the design note "Calibration about two codes".
