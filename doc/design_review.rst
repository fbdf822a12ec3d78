Design review
=============

The plan was reviewed before design work started, by reviewers who had only the requirements and the plan.
Each finding below came with a failing case that could be worked by hand. A second review of the plan added
the cases R1 to R5. Status names the run or test that covers a finding now, or the milestone that will.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - DR1
     - At N = 16 the ungated line tap toggles every 625 ps while the reference stays high, so every arbiter
       reads "reference first" and the error is pinned.
     - blocking
     - Identical edge gates ahead of both shapers. The line gate passes only the edge inside the select
       window, the reference gate one edge a cycle, and both hold until the falling reference edge.
     - stdc bench with the line tap driven at 400 and 800 MHz, every corner. The loop run prints the cycles
       pinned at 0 or 31. Covered now.
   * - DR2
     - A window from a rising-edge counter with delay D opens at D - T and closes at D, so only D = T/2 works.
     - blocking
     - The window opens from the falling line edge before the N-th rising edge and closes from the N-th
       rising edge.
     - window bench at 400 and 800 MHz, every corner, rows window_open_800, window_close_800,
       window_open_400, window_close_400 and divider_count. Covered now. At 400 MHz the open edge is held to
       the multiplexer's need (at least 150 ps clear of both line edges), because no fixed delay meets
       475 ps at both frequencies.
   * - DR3
     - Counting div for 32 cycles resolves 1.9 coarse steps at N = 16, so the search can end a band too
       high and the integrator rails.
     - serious
     - The divider captures its count on the first line edge after each reference edge. A tie reads as too
       fast, and a fine code at a rail moves the band one step.
     - logic bench cases band_search_n8, band_search_n12 and band_search_n16 (400 runs each, 20 positions
       and 20 counter phases), model's plant. Covered, met.
   * - DR4
     - A two-code calibration dither spans about two threshold sigmas at N = 8, so many draws saturate and
       select fallback, and the others read G low.
     - serious
     - Dither by one code for 256 cycles and judge saturation at that amplitude. G Kp is 0.125.
     - logic bench case calibration, ten draws at 8 ps sigma and 8 ps a code. Open: one draw has G = 11.6,
       where no integer ki gives G Ki within 0.1 to 0.18, so the rule selects fallback, and one reads G at
       0.83 of the centre slope (design note "Calibration case against the gain rule").
   * - DR5
     - The proof run could not fail. A frozen filter held the code within two of its average, and the first
       injection cleared the preset phase.
     - serious
     - Locked needs the mean error within half a code over 32 cycles, the code on two adjacent values, and
       the integrator away from its preset.
     - Unit tests of the lock judgement, with a frozen trajectory that must read not locked, and the loop
       run. Covered now. The two-step model comparison is milestone 2.
   * - DR6
     - A 1.0 GHz range on the bare schematic shrinks to 450 to 800 MHz after extraction.
     - blocking
     - Estimated wire loads on every net, so the loaded schematic runs at about 0.6 of its bare form. The
       bare frequency is printed beside the loaded one.
     - line bench, every corner. Covered now on the schematic. The extracted line is milestone 3.
   * - DR7
     - A fixed fine DAC gives 10.9 ps a code at 400 MHz, and a 1% shaper mismatch adds 4.5 to 9 ps of offset.
     - serious
     - The fine reference follows the coarse current. Shaper current sources are sized for 0.5% sigma.
     - line bench prints the skew per fine code at 400 and 800 MHz. Loop deterministic jitter. Covered now.
   * - DR8
     - A residual of one band drifts the edge out of the window, the sign reverses, and pull-in ends early.
     - serious
     - valid, early and late from two flops in the divider. The converter is read only in valid cycles.
     - logic bench cases injection_stochastic and injection_fallback (200 runs each). Open: 20 and 23 runs
       at N = 8 with the line 0.6 to 1.0 band fast do not lock within 25 us (design note "Pull-in from a
       band off").
   * - DR9
     - In fallback every error is full scale, so the saturation rule fires loss of lock soon after lock.
     - serious
     - In fallback pull-in ends at the first valid sign reversal, and loss of lock is 64 equal signs in a
       row, 16 invalid cycles in a row, or a band move beyond either end.
     - logic bench cases calibration_fails (code stuck at 31 and toggling 0 and 31, N = 8, 12, 16) and
       fallback_forced. Covered, met.
   * - DR10
     - At 200 steps a cycle the loop run takes 15 to 29 minutes.
     - serious
     - The loop run uses 50 steps a cycle and prints its own CPU time.
     - loop bench (cpu_settling_s, cpu_transistor_s). Covered now. The whole transistor loop measured about
       two hours for 80 cycles, so the loop bench uses the split run. The whole CI run is not held to
       30 minutes: it took 4,907 s, the six split loop runs about 48 minutes of it (design note "CI run time").
   * - R1
     - Temperature drift takes the fine code to a rail in lock, the band moves one step, and recentring the
       fine code leaves the line about 233 ps slow a cycle, so lock is lost.
     - serious
     - The coarse step is measured in fine codes at start-up. On a band move in lock the fine code is shifted
       by that amount instead of recentred.
     - logic bench case drift (six runs, one or two band moves each, worst skew 5.9 to 8.0 ps). Covered,
       met.
   * - R2
     - With the code always 0 or 31, step 3 never sees eight unsaturated valid cycles, so the step that
       selects fallback is never entered.
     - serious
     - Step 3 has a cycle limit in stochastic mode. When it expires, fallback is selected and step 3 is
       repeated there.
     - logic bench case calibration_fails. Covered, met.
   * - R3
     - No bench exercises the sign arbiter, so fallback could ship inverted or dead.
     - serious
     - The stdc bench records the retimed sign output over the skew sweep and counts wrong signs.
     - stdc bench, row sign_polarity (sign_errors), five samples at every corner. Covered now. The
       fallback loop run is milestone 4, listed as pending.
   * - R4
     - The calibration dither alternates every cycle, faster than the bias settles, so G reads low and the
       gains come out too high.
     - serious
     - The filter is frozen during calibration, each dither polarity is held for at least eight cycles, and
       only settled cycles are correlated. The model carries the measured settling of the bias.
     - The logic holds each polarity eight cycles and correlates the last four. Open: the model's plant has
       no bias settling yet, so no logic case exercises it.
   * - R5
     - The band search combines a line count and a wrap count taken at different instants, so a reference
       edge next to a wrap reads 8 cycles off.
     - serious
     - The divider captures the wrap count on the same line edge as the count, and both are read on the
       falling reference edge.
     - window bench, own row count_capture, at tt, ss and ff. Covered, met (schematic, no mismatch).
