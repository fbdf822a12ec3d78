Divider first cut
=================

Three faults were met while the divider was built (window bench, tt and ss).

A TSPC flop whose output idles high dips at every clock edge. The dips pulsed div and nearly pulsed sel.
Every flop whose output matters is now used so that it idles low.

The first window used separate open and close flops. Two gate stages and the slow rising edge of the
differential-to-CMOS converter (about 45 ps slower than its falling edge) closed the window 490 ps after the
edge at ss and 800 MHz, beyond the 475 ps allowed. The window is now the terminal-count state gated by the
low phase of the clock, one gate after each clock edge (sel = NOR(window_b, clock delayed), sel_b = NAND).

The Miller charge of the large select gate kicked a dynamic flop's output to -0.55 V. Static gates and
inverters now stand between the flops and every large gate.
