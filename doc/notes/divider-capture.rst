Count and wrap capture
======================

The divider captures its down-counter state (cnt0 to cnt3) and a 2-bit Gray count of its reloads (wrap0,
wrap1) together, once a reference cycle. Two TSPC flops on the counter's clock sample ref, and a three-input NOR
of the inverted sample, the sample one cycle older and the clock gives one capture pulse in the low phase
after the first rising line edge that sees ref high. The counter and the wrap flops change only on
rising edges, so the six capture flops take their inputs half a line cycle away from any change. The wrap
flops sit on the counter's clock and are enabled by the registered terminal count, so the wrap count steps
on the reload edge itself. Each capture flop has a weak keeper (L = 1 um), because its output floats for all
but half a line cycle of each reference cycle.

The window bench checks the capture with reference pulses placed against the reload edges that a short run
at the same start finds. At 800 MHz (N = 16) the reference crosses mid-supply 1.25 line cycles before a
reload edge, 0.25 before and 0.25 after one, and twice between wraps. At 400 MHz (N = 8) one more pulse sits
exactly on the line edge before a reload edge, where either count is right. Every capture read on the
falling reference edge agrees with the line edges counted in the bench's own waveform. The figures below are
from ``signoff sim build/scratch/divider.toml window --corner CORNER`` (the project's configuration with the
count_capture row and the post script added) on the schematic, without mismatch.

.. list-table::
   :header-rows: 1

   * - Corner
     - open at 800 MHz (ps before)
     - close at 800 MHz (ps after)
     - open at 400 MHz (ps before)
     - close at 400 MHz (ps after)
     - capture errors
     - divider power at 800 MHz (mW)
     - CPU (s)
   * - tt
     - 356.9
     - 282.0
     - 982.1
     - 281.4
     - 0 of 12
     - 0.519
     - 167.9
   * - ss
     - 269.2
     - 365.3
     - 895.9
     - 364.6
     - 0 of 12
     - 0.481
     - 161.6
   * - ff
     - 420.3
     - 227.5
     - 1045.3
     - 226.9
     - 0 of 12
     - 0.562
     - 179.7

With both benches at a 10 ps step, the capture's load moved the window edges at tt by 0.6 ps at most. The
figures above differ from those of the previous bench by 4.4 ps at most at any corner, mostly from the main
runs' 20 ps step. The last output of a
capture settles at most 3.68 ns after the rising reference edge (ss, 400 MHz), against the 10 ns before the
falling reference edge. The CPU times were taken while about nine other simulations shared the eight cores.

Run time of the first bench
---------------------------

Failure: the first version kept the three window runs and added a capture run of nine pulses at each
frequency, with the pulses 10 ns apart. It took 520.8 s of CPU at tt on a machine running about nine other
simulations, against 4 minutes a run.

Cause: the divider grew from 203 to 343 devices, and every time point costs in proportion. A 20 ns run of
the bench's 800 MHz transient took 27.5 s of CPU against 17.2 s with the previous divider (same deck, same
loaded machine). Each capture run also
simulated about 100 ns of line edges, because every case next to a reload needs a reload of its own.

Fix: a short run at 50 steps a line cycle finds the first reload edge after 5 ns. The window edges, the
divide ratio and the capture then come from one main run at each frequency, in which the reference pulses
replace the 50 MHz reference. The reference feeds only the flags and the capture, so the select window is
unchanged. The main runs use a 20 ps step, the 600 MHz ratio run 25 ps, and the 800 MHz run drops the case
placed exactly on a line edge (the 400 MHz run keeps it). A second version with the short runs but 10 ps main
runs took 308 s (same machine, tt).

Pulse placement
---------------

Failure: the first placement measured the reload edge at the divider's input (clk). A pulse placed on that
edge crossed mid-supply 106 ps after it, and the divider still took it on that edge, so every case sat about
100 ps later than planned against the edge on which the divider samples ref (tt, first version).

Cause: the reference is sampled on the divider's buffered clock, two inverters after clk, and the 200 ps
reference edge reaches mid-supply about 100 ps after it starts.

Fix: the bench places each pulse against the divider's own clock (xdiv.ck), starts it 100 ps early, and
counts line edges on that clock too. A reference edge within 150 ps of a line edge may be counted on either
side, and the count and wrap must then both belong to that side.

The planted fault that steps the wrap count on the decoded count of one, a line edge before the reload, gives
3 wrong captures at tt, ss and ff (the two pulses 1.25 line cycles before a reload edge, and the 400 MHz pulse
on the edge before one, which the divider took on that edge). The window rows do not move.
