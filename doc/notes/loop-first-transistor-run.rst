First transistor run of the loop
================================

Ten reference cycles with every block on transistors and the filter in Verilator, N = 16, tt, both mismatch
samples (loop bench, transistor run, schematic, run on the loop bench of commit 287746b).

.. list-table::
   :header-rows: 1

   * - Sample
     - band, start code
     - divide count
     - skew after cycle 4
     - popcount after cycle 4
     - dj_ps
     - power (mW)
   * - 1
     - 63, 104
     - 16 in all 10 windows
     - +10.7 to +12.3 ps
     - 15 to 18
     - 29.7
     - 8.35
   * - 2
     - 54, 93
     - 16 in all 10 windows
     - -20.2 to -9.7 ps
     - 0
     - 59.8
     - 8.49

In sample 1 the loop holds the code at 103 with the integrator within 20 LSB, and the skew sits at the
converter's own offset in the core (about +11 ps). In sample 2 the code was still falling one code every two
cycles at the end, each step the right way (line early, code down), so ten cycles were too few to settle
from that start.

The first comparison read a popcount of 0 in both samples although the line edge was 76 and 83 ps late. The
windows before the first reference edge had set the line gate, and nothing had reset it, because only a
falling reference edge clears it and the reference had been held low. The transistor run then got a
reference pulse 6 ns before the first edge, outside every window, whose falling edge clears both gates.

That was not enough: the first comparison of the next tt run still read 0 with the line 79 and 84 ps late,
and moved the integrator the wrong way (sign_errors = 1 in both samples). A two-cycle run with the converter's
inner nodes saved showed both gates firing in the right order, 69 ps apart, but the line ramp crossed 741 ps
after its gate and the reference ramp 880 ps after its own. The pulse's falling edge came only 3 ns before the
first edge, and the line ramp had been discharged since the window before, so the two ramps started from
different precharge levels. The pulse now falls 10 ns before the first edge, as long as the ramps recharge in
every later cycle. On the same two cycles both ramps then crossed 876 and 882 ps after their gates, and every
arbiter read the line late.

deterministic_jitter fails in both samples. This is the first recorded attempt at the row. The short period
in sample 1 (26 ps shorter than the others) was first read as the replaced cycle and blamed on the output
path. A later reading of every period against both reference edges showed that it is not. The replaced cycle
ends about 1.76 ns after the rising reference edge and was within 5 ps of the others. The short period ends
about 1.75 ns after the falling reference edge, where nothing is injected, and it recurs in every reference
cycle. Its cause is in the multiplexer (design note "Falling reference edge").
