Loop at N = 8
=============

``make loop_n8`` runs the loop bench with N = 8 (400 MHz) at tt, both samples, outside CI. The run below is
``HIPSPAN_N=8 signoff sim signoff/hipspan.toml loop --corner tt`` on commit 4f5a181 (schematic, settling run
with the stand-in line, transistor run on every block), 19:04 to 19:50 UTC on a loaded machine.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt sample 1
     - tt sample 2
   * - band, settling lock code
     - 13, 105
     - 9, 124
   * - injected lock code of the held pre-runs
     - none (ratio -1.02 at code 104)
     - 125.4 (ratios -0.63 and -0.61)
   * - locked (settling run)
     - 1
     - 1
   * - count_errors, sign_errors
     - 0, 0
     - 0, 0
   * - start_code_moves, saturated_cycles
     - 1, 5
     - 1, 0
   * - dj_ps
     - none (282.24 ps of a swing between the rails)
     - 123.14
   * - period_dev_ps
     - 36.80
     - 70.73
   * - bias_move_mv
     - 0.078
     - 0.159
   * - step_error_pct
     - 142.11
     - 22.22
   * - power_mw
     - 5.408
     - 5.495
   * - CPU of the held, settling and transistor runs (s)
     - 598, 1,200, 665
     - 578, 1,167, 630

Both samples lock in the settling run and count eight line edges in every window with the right first
correction, so the divider, the window and the filter's sign hold at N = 8.

Sample 1 swings as ff sample 1 does at N = 16 (design note "Alternating injection at ff sample 1"): the held
pre-run at code 104 alternates with a ratio of -1.02 a cycle, and the transistor run reads the converter's
rails in turn with the code alternating between 104 and 106. The band that reaches 400 MHz is low (9 to 13),
so the tail current is small and the edges slow, as at ff.

Sample 2 settles. Its replaced cycle is 26 to 52 ps short, and the period before it, which ends 0.69 ns
after the rising reference edge, is 69 to 71 ps long in every reference cycle. That period alone sets
period_dev_ps and most of dj_ps. At 400 MHz the select window opens about 935 ps before the replaced edge
(window bench, tt), about 315 ps after the ring's previous falling edge has reached the multiplexer, so the
multiplexer changes pairs while that edge is still on its way through the line. That this is the cause is not shown by a run.

None of these figures is judged in CI, and deterministic_jitter, period_deviation and model_vs_transistors
miss at N = 8 as they do at N = 16.

With the kept feedback share
----------------------------

With the multiplexer that keeps 47% of its tail on the feedback pair, the held pre-runs at N = 8 no longer
alternate. ``HIPSPAN_N=8 signoff sim signoff/hipspan.toml loop --corner tt`` (schematic, commit 62ed21d with
the third held pre-run aimed at zero skew, tt sample 1, stopped after the held pre-runs) gave:

.. list-table::
   :header-rows: 1

   * - Held code
     - Settled skew (ps)
     - Ratio a cycle
     - Popcounts
   * - 210
     - 86.99
     - 0.40
     - 31 in every cycle
   * - 202
     - 134.26
     - 0.29
     - 31 in every cycle
   * - 225
     - 17.26
     - 0.15
     - 31 in every cycle

The ring settles at every held code, so the swing is gone. But the injected edge lands late at 400 MHz: a
fixed point of 87 ps at a code whose free-running ring is 14 ps fast a reference cycle means that each
injection leaves the ring about 66 ps behind the reference edge (75 ps from the run at code 202). The injection
testbench reads the same as its offset at 400 MHz (44 to 192 ps over the corners), and the multiplexer path
testbench as mux_path_400 (17 to 32 ps). The converter read 31 in every held cycle from 19.3 to 172.7 ps of
skew, so the bench found no converter mid scale and gave no lock code. The loop would lock where the ring
runs about 70 ps fast a reference cycle, so the replaced cycle would be about 60 ps long at N = 8.

The bench now places its first two held pre-runs four codes either side of the free-running prediction and
aims a third 25 ps beyond the nearest held skew when both lie on one side of the converter's range. The
N = 8 run was not repeated with that change.

With the held pre-runs' joint fit, ``make loop_n8`` was run again at tt with both samples (commit 6a3afdd,
extracted ring):

.. list-table::
   :header-rows: 1

   * - Sample
     - share
     - settled skews (ps) at codes
     - popcounts of the held cycles
   * - tt 1
     - 0.219
     - 85.68, 131.21, 63.84 at 170, 162, 174
     - 31 in every cycle
   * - tt 2
     - 0.235
     - 52.68, 101.85, 35.32 at 195, 187, 198
     - 31, except 25 at 39.2 ps

The ring settles at every held code, with about 6 ps a code, and the third run, aimed 25 ps beyond the nearest
held skew, still lies above the converter's middle in both samples, so the bench stops without a lock code.
The injected edge lands late at 400 MHz: the injection testbench at the loop's lock point reads an offset of
64.0 to 136.1 ps at tt, ss and ff (commit 47d3c5e), and the window's hand-overs fall on the multiplexer's
output crossings at 400 MHz (pending rows mux_path_400 and loop_n8). The late injected edge is the cause to mend,
not the placement of the held runs.
