Pull-in from mid scale circled without a valid cycle
====================================================

Pull-in first started at fine code 128 in the band found by the search. With the line edge outside the select
window nothing is injected, and the flags only tell in which half of the reference period the window falls.
The code therefore steps against the phase, not the frequency. When the starting code was far from the lock
code, the code and the phase circled each other, and the window passed the reference edge too fast to give a
valid cycle.

Run: hs_logic with the model's ``Plant`` and ``Params.synthetic()`` (10 ps sigma, 4 ps a code) at N = 8,
seed 4, start phase 0.8 (RTL with the model). The search ended in band 5, whose lock code is 59. From cycle
379 to 2000 the code swung between 128 and 155 with early and late alternating, no cycle was valid, the pull-in
limit selected fallback at about cycle 635, and the loop had not locked after 40 us.

Fix: the band search also counts the chosen band at fine 0 and fine 255 and divides, so pull-in starts at the
counted lock code (good to about 20 codes at N = 8). The same run locked at 18.3 us in band 5 at codes 59 and
60. The search also picks, of the band found and the band above it, the one whose count is nearer the target,
so that the lock code lies near mid scale.
