Select window at 400 MHz
========================

The plan asks for a select window that opens 150 to 475 ps before the replaced edge and closes 150 to 475 ps
after it, at 400 and 800 MHz. The window opens from the falling line edge, T/2 before the replaced edge, after
the divider's delay D. That puts the open at T/2 - D before the edge, so 800 MHz needs D between 150 and
475 ps and 400 MHz needs D between 775 and 1100 ps. No fixed delay meets both. Timing the open from an earlier
stage of the ring needs a latency under about 175 ps at every corner, which the differential-to-CMOS converter
alone does not leave. A delay chosen from N spreads by more than the 325 ps allowed across corners.

Fix: the window is held to what the multiplexer needs. It opens at least 150 ps after the previous falling
edge has passed the multiplexer inputs and at least 150 ps before the replaced edge, and closes at least
150 ps after the replaced edge and 150 ps before the next falling edge. Both inputs of the multiplexer are low
while it switches, so a wider window at 400 MHz makes no glitch. It does widen the range over which a slipped
reference edge still reads as valid, which the logic of milestone 2 must allow for.

The window bench prints the open and close at both frequencies and every corner (schematic, window bench,
``signoff sim`` at tt, ss and ff):

.. list-table::
   :header-rows: 1

   * - Corner
     - open at 800 MHz (ps before)
     - close at 800 MHz (ps after)
     - open at 400 MHz (ps before)
     - close at 400 MHz (ps after)
   * - tt
     - 360.4
     - 279.7
     - 985.4
     - 279.9
   * - ss
     - 273.6
     - 363.8
     - 899.0
     - 364.1
   * - ff
     - 421.1
     - 224.3
     - 1046.0
     - 224.3
