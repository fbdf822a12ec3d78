Centring timed out with a large loop gain
=========================================

The centring step first judged the mean error over separate windows of 32 cycles and gave up after eight.
With a large G one fine code moves the popcount by 8 to 12 codes, and the mean over a window lands within
half a code only when the two codes that the loop alternates between come in the right proportion, so some
draws missed all eight windows. The calibration then failed with G still 0 and selected fallback.

Run: ``python3 -m hipspan.logic_bench calibration large_gain`` (RTL with the model, N = 8, 8 ps sigma and
8 ps or 6 ps a code). Draw 3 of the calibration case read G = 0 and phase 1 of the large-gain case (plant
G 8.30) selected fallback.

Fix: the error is summed in four parts of eight cycles, and the sum of the last 32 cycles is judged every
eight cycles, for up to 256 cycles. The large-gain case then read G 7.88 to 8.25 with none of its four phases
in fallback.
