Pull-in slips that alternate about the lock frequency
=====================================================

With the readings a cycle later (design note "Filter path from the falling reference edge"), the
calibration_fails case at N = 16 with the popcount stuck at 31 never locked in fallback. The counted code was
within four codes of the lock frequency, with the line edge next to a capture boundary outside the window. A
slow slip stepped the code up four codes, which made the line fast, and a fast slip came two or three cycles
later and stepped it back, about every 33 cycles for 2,400 cycles. Slips restart the search, so the flags,
which would walk the phase into the window, never acted.

Run: ``python3 -m hipspan.logic_bench calibration_fails`` (RTL with the model), N = 16, phase 0.35.

Fix: a slip against the sign of the last one, once its four steps are done, ends the slip search. The lock
frequency then lies within those steps, and the flags walk the phase from that code as after any search. The
case then locked all six runs within 13.84 to 16.86 us and held lock for 100 us.
