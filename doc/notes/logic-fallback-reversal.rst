Fallback pull-in ended at a slipped edge
========================================

In fallback, pull-in ends at the first sign reversal between valid cycles. The first valid cycle after a run
of invalid ones holds a line edge that drifted into the window without being injected, so its skew has the
opposite sign of the frequency error. The reversal between that cycle and the next one ended pull-in about 270
ps from lock. The bang-bang filter at the preset gains moves about a quarter of a code a cycle, so the edge
left the window again and 16 invalid cycles restarted the sequence.

Run: hs_logic with the model's ``Plant`` and ``Params.synthetic()`` at N = 16 and N = 8 in forced fallback,
seed 1, start phase 0 (RTL with the model). At N = 16 pull-in stepped to code 227, the first valid cycle read
+316 ps and the next -255 ps, tracking started there, and the loop lost lock at cycle 544 and never locked in
1500 cycles. N = 8 behaved the same.

Fix: the sign of a valid cycle counts only when the cycle before it was valid too, so a reversal needs three
valid cycles in a row. The same runs locked at 11.6 us (N = 16) and 11.4 us (N = 8). With the later changes to the
search and the step, forced fallback runs at nine start phases each at N = 8 and 16 locked between 8.6 and
11.7 us.
