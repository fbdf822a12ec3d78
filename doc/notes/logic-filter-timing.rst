Filter path from the falling reference edge
===========================================

The retime flops sample the arbiters on the falling reference edge, and the filter and the sequencer acted on
them at the next rising edge. The popcount of 31 bits, the gain products, the two saturating adds and the
sequencer's pull-in decision therefore had half a cycle.

Run: ``make -C rtl timing`` (Yosys with read_slang, the kit's sky130_fd_sc_hd ss_100C_1v60 Liberty, ABC
mapping with buffering and sizing, then OpenSTA), a 20 ns clock, ``q`` arriving 1 ns after the falling edge,
the divider's flags and the register port 2 ns after the rising edge, a 5% late derate, outputs
unconstrained. One synthesis of ``hs_logic``, no placement and no wires (RTL synthesis, not a layout).

.. list-table::
   :header-rows: 1

   * - Netlist
     - Longest setup path
     - Slack
     - Area
   * - before, commit ff5e589
     - ``q`` through the popcount and the pull-in decision to a sequencer flop, 15.8 ns after ``q`` arrives
       against 8.7 ns
     - -7.14 ns (total -1068 ns)
     - 56,299 um2
   * - after, commit of this note
     - register to register through the sequencer, 16.0 ns against 19.7 ns; from ``q`` the partial counts take
       3.3 ns against 8.7 ns
     - +3.65 ns (+5.40 ns from ``q``)
     - 67,021 um2

Without buffering and sizing (ABC's mapping alone) the same path before the change reached 25.2 ns after ``q``
(-16.5 ns), because nets of 37 and 70 loads were left on minimum cells. ABC's ``upsize`` stopped with "node has
no fanout" on some netlists unless a ``topo`` preceded each sizing step, so the script runs them in that order.

Fix: every reading is registered again on the rising edge and used a cycle later. The filter keeps four
partial counts of up to eight bits (the half cycle then holds only those) and adds them in the full cycle
after, and ``hs_logic`` takes the filter's registered popcount for the sequencer and calibration. valid,
early, late, count and wrap pass through a second register on the rising edge as well, so that every reading
reaches the sequencer in the same cycle. A code set at edge k now moves again at edge k + 3, three reference
cycles of delay against two. The band search gets nine phases of settling, so that its first counted cycle
stays the eighth of the band, and calibration counts the readings of each hold a cycle later, so that the
same four codes of each hold are correlated.

With three cycles of delay the loop is stable while (1 - Kp^2)^2 > Ki (1 - Kp^2) + (1 - Kp) Ki^2, Ki < 1 -
Kp^2 and Ki + 2 Kp < 2, with Ki = G ki / 256 and Kp = G kp / 256 (Jury's test on z^4 - z^3 + (Ki + Kp) z -
Kp). The old window, G Ki from 0.1 to 0.18 about 0.14, reached 2.55 MHz at its top, above the 2.5 MHz of the
row. ``model.analyse`` at three cycles gave:

.. list-table::
   :header-rows: 1

   * - G Ki, G Kp
     - Bandwidth
     - Phase margin
     - Gain margin
   * - 0.09, 0.094 (window bottom)
     - 0.85 MHz
     - 82.4 deg
     - 15.3 dB
   * - 0.12, 0.125 (target)
     - 1.23 MHz
     - 79.7 deg
     - 12.8 dB
   * - 0.16, 0.167 (window top)
     - 1.92 MHz
     - 76.0 deg
     - 10.3 dB
   * - 0.14, 0.125 (old target)
     - 1.58 MHz
     - 76.8 deg
     -
   * - 0.18, 0.161 (old top)
     - 2.55 MHz
     - 72.7 deg
     -

The target is now G Ki = 0.12 and G Kp = 0.125, and calibration accepts G Ki from 0.09 to 0.16. Over every
G that calibration accepts (0.49 to 20.48, with the rounding of ki and kp) the bandwidth stays within 0.88 to
1.93 MHz and the phase margin at 75.7 deg or more. The reset presets, ki = kp = 4, are stable to G = 34.0,
1.66 times the largest accepted G. The loop bench's ki = 12 and kp = 10 are stable to G = 12.0, and its four
times higher gains of the first eight cycles only to G = 3.0 (3.6 with two cycles).
