Logic in the loop co-simulation
===============================

The loop bench's two co-simulations were moved from hs_filter to hs_logic, entered at its pull-in step
through its registers. The bench-only wrapper ``benches/cosim/hs_logic_preset.sv`` writes the preset gains,
the manual band and fine code, and then the control register with mode 1 (forced stochastic, no
calibration) and the restart and resume bits, and leaves the bus idle. In the held pre-runs it writes mode 3
(manual), which holds the code. The logic is clocked by refclk, so it needs a reset edge and three write
edges before the first edge of a run. The single early reference pulse (0.6 to 3 ns) was therefore split
into three short ones (0.6, 1.8 and 3.0 ns), in the pre-runs as well, and the clearing pulse 16 ns before the
first edge clocks the third write. The logic then entered pull-in at the manual code on the first edge, in
Icarus and through the Verilator build on short decks with digital sources (one to two CPU-minutes).

Failure: the held pre-runs of the whole bench (``HIPSPAN_LOOP_STAGE=transistor python3 -m hipspan.loop``
with signoff's environment for tt sample 1, schematic, commit 64e5ccd) read the same skews as the filter
version within 1.4 ps, but other popcounts.

.. list-table::
   :header-rows: 1

   * - Held code
     - Skew, cycles 2 to 4 (ps), filter / logic
     - Popcount of cycles 1 to 3, filter / logic
   * - 96
     - 14.74 4.23 5.88 / 14.92 3.99 5.93
     - 0 14 7 / 0 4 7
   * - 88
     - 41.14 25.07 31.29 / 41.18 25.12 31.56
     - 0 31 22 / 0 13 5

The popcount no longer rises with the skew, the converter's mid scale came out at 47.9 ps instead of
16.7 ps, and the transistor run was started at code 82 instead of about 92. The popcount output changes at
the falling reference edges and is steady where the bench samples it.

The transistor run of the same bench (1,265 s of CPU) then read the converter as the filter version had:
7.6 ps gave 10 and 35.7 to 58.5 ps gave 30 or 31. The logic stepped the code one a cycle from 82 to 86
while the converter read a rail and then held it, so ``start_code_moves`` was 4, ``saturated_cycles`` 2 and
no ``dj_ps`` was given (73.80 ps from a run still pulling in). The counts were 16 in every window, the first
correction had the right sign, power was 8.770 mW, ``period_dev_ps`` 4.47 and ``bias_move_mv`` 0.522.

The held decks and the transistor deck differ only in the code and in the hold bit, which puts the logic in
manual mode, and no output of the logic but the fine code reaches the circuit. Why the held runs read other
popcounts was not found. The early pulses are one candidate, because each reference edge kicks the
converter's slew bias, but the transistor run had the same pulses.

The loop bench was returned to hs_filter. The resume bit, the wrapper, its Verilator build and its Icarus
test stay. A next attempt should keep the single early pulse and let the logic take its three writes from
the first reference cycles, which costs about three more transistor cycles a run.
