Deterministic jitter attempts
=============================

deterministic_jitter is the peak-to-peak output period of the loop bench's transistor run over cycles 4 to
10, and the specification's limit is 20 ps. The plan splits it into the replaced cycle (converter offset,
multiplexer path difference and code step, at most 16 ps) and every other period (at most 4 ps).

Attempt 1: the first loop
-------------------------

The landed loop read 31.4 and 61.7 ps at tt, 34.2 and 63.1 ps at ss, and 73.4 and 268.6 ps at ff (samples 1
and 2, schematic, loop bench transistor run in the CI run of commit 7d2d159). At tt sample 1, in lock, the
replaced cycle was within 5 ps of the others, and the whole figure came from one period that ends about
1.75 ns after the falling reference edge (design note "First transistor run of the loop", corrected). At ff
sample 2 the run started about seven codes from lock, so its figure is that of the pull-in.

Attempt 2: drain switches in the multiplexer and a filter for the replica's bias
--------------------------------------------------------------------------------

The short period comes from the floating tail of the multiplexer's reference pair (design note "Falling
reference edge"). hs_mux got drain switches on both pairs, and the replica cell in hs_core took vcn, vfn and
vbp through its own filter. The switches slowed the line by 4% at the same codes, so the coarse DAC
reference in hs_bias was raised by 3% and the switches share their diffusion with the pair devices.

The transistor run at tt (``HIPSPAN_LOOP_STAGE=transistor signoff sim signoff/hipspan.toml loop --corner
tt``, schematic) read:

.. list-table::
   :header-rows: 1

   * - Sample
     - band, start code
     - dj_ps
     - replaced cycle from the median
     - period_dev_ps
     - bias_move_mv
     - power_mw
     - CPU (s)
   * - 1
     - 47, 84
     - 353.8
     - +328.5 to +352.2 ps
     - 3.78
     - 0.800 (vbp)
     - 8.689
     - 1,250
   * - 2
     - 56, 120
     - 359.4
     - +338.4 to +358.6 ps
     - 2.48
     - 0.898 (vbp)
     - 8.845
     - 1,305

No period outside the replaced cycle moved by more than 3.8 ps, and the periods that end after the falling
edge were within 1.1 ps of the median. The run was not in lock, though. The filter on vfn made the fine DAC
settle over about 35 ns, so the pre-run read the core's frequency before it had settled and predicted a lock
code about 110 codes too high (design note "Replica bias filter on vfn"). In every cycle the ring's own edge
reached the window about 350 ps early and the line waited for the reference, and the code walked down one
code a cycle. dj_ps is therefore that of a run far from lock.

Attempt 3: as attempt 2 without the filter on vfn
-------------------------------------------------

The vfn filter was taken out and the run repeated (same command, schematic). At ss only sample 1 ran.

.. list-table::
   :header-rows: 1

   * - Run
     - band, start code
     - dj_ps
     - replaced cycle from the median
     - period_dev_ps
     - bias_move_mv
     - power_mw
     - CPU (s)
   * - tt sample 1
     - 58, 101
     - 16.65
     - -8.8 to -13.1 ps
     - 4.37
     - 0.556 (vcn)
     - 8.645
     - 1,146
   * - tt sample 2
     - 41, 85
     - 17.53
     - -8.1 to -12.6 ps
     - 4.94
     - 0.599 (vcn)
     - 8.644
     - 1,176
   * - ss sample 1
     - 48, 117
     - 11.62
     - +2.5 to +10.0 ps
     - 5.68
     - 0.546 (vcn)
     - 7.898
     - 956

At tt the loop held code 101 (sample 1) and 83 to 84 (sample 2) with the skew within 4 ps, and dj_ps met the
limit in both samples. The period
that ends after the falling edge is gone. The largest period outside the replaced cycle is now the one that
ends about 0.5 ns after the rising reference edge (+3.4 to +4.9 ps at tt, +4.9 to +5.7 ps at ss), in which
the select window opens. The replaced cycle is 8 to 13 ps short at tt, which is the multiplexer path
difference of about -9 ps (design note "Multiplexer path difference") with the converter's offset. At ss
sample 1 the run started a few codes from lock, and the code was still stepping down with the skew at -18 to
-26 ps, so its figures are of a loop that is still pulling in. ss sample 2 and ff were not run.

Attempt 4: transistor run started at the injected lock code
-----------------------------------------------------------

The transistor run now starts at the code where the injected loop locks (design note "Transistor run left
its start code"). At tt sample 1 (``python3 -m hipspan.loop`` with signoff's environment, seed 1, schematic,
commit 3cc7d15, 1,401 s of CPU) it held codes 93 and 94 and gave:

.. list-table::
   :header-rows: 1

   * - dj_ps
     - replaced cycle from the median
     - period_dev_ps
     - bias_move_mv
     - power_mw
   * - 33.21
     - -25.7 to -29.6 ps
     - 3.65
     - 0.541 (vcn)
     - 8.811

The loop settled with the ring's own edge 11.6 to 15.2 ps late at the multiplexer inputs, because the
converter read mid scale at about 16.7 ps. The injected edge shortens the replaced cycle by that skew and by
the multiplexer path difference, so the converter's offset is now the larger term. The limit is missed by
13 ps. Trimming is not allowed for this row, so the offset has to come down in the converter (the plan
allows 6 ps) or the path difference in the multiplexer.
