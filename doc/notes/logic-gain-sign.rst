Calibration read the loop gain with the wrong sign
==================================================

The first gain calibration took G as the popcount at the centre plus one code less the popcount at the centre
minus one code. A higher fine code makes the line faster, so its edge comes earlier and fewer arbiters see the
line late. The difference was negative in every run, the gain check failed, and the loop went to fallback
with a working converter.

Run: hs_logic in Icarus driven cycle by cycle by the model's ``Plant`` with
``Params.synthetic(sigma_ps=8, ps_per_code=8)`` at N = 16, seed 3, start phase 0.3 (RTL with the model).
During the dither the popcount was 1 to 3 at the centre plus one and 15 to 24 at the centre minus one, and the
calibration register read G = 0 with the fallback bit set.

Fix: ``hs_gain_cal`` takes G as the fall of the popcount, the sum at minus one less the sum at plus one.
The same run then read G = 9.0 codes per fine code, set ki = 2 and kp = 2, stayed stochastic and asserted
lock at cycle 832 (16.6 us).
