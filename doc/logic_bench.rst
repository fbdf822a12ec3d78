Logic bench
===========

The logic bench closes the loops of ``hs_logic`` around the sampled model of the analog side. cocotb drives
the RTL in Icarus from ``hipspan.model.Plant``, one plant a copy of the logic, and the bench judges each case
from the code trajectories and the registers. signoff runs it as the command bench ``logic``
(``python3 -m hipspan.logic_bench``), which prints one line a case, then ``cases``, ``failures`` and its CPU
time, and exits non-zero when a simulation cannot run. A failed case is only a figure, so the exit code stays
zero. ``python3 -m hipspan.logic_bench CASE ...`` runs some cases while designing, and ``--strict`` makes a
failed case exit non-zero, for a fault's own command. Every figure of the bench comes from the model with the
RTL, never from a schematic.

Harness
-------

``hipspan/harness.py`` builds ``benches/logic/hs_logic_bank.sv``, a top that holds any number of
independent copies (lanes) of ``hs_logic`` on one clock, with every lane's ports packed into shared vectors.
Many cases run side by side in one simulation, which keeps the number of simulator calls a cycle small. The
band search and injection cases run their lanes ten at a time in one simulation, each group after its own
reset, because Icarus takes nearly twice the time a lane and cycle at 80 lanes as at 5. A lane's results do
not depend on the group that it runs in.
Builds and runs go to ``$SIGNOFF_DIR`` under signoff and to ``build/logic/`` otherwise, one folder a case with
its ``sim.log``.

The reference clock has a 20 ns period. At each falling edge the harness reads the outputs that the logic set
at the rising edge before, and steps every lane's plant with them. The plant's reading describes the next
reference edge, so it is applied one cycle later, as the transistor loop does:

.. list-table::
   :header-rows: 1

   * - Signal
     - Applied
     - Sampled by the logic
   * - ``valid``, ``early``, ``late``, ``count``, ``wrap``
     - just after the rising reference edge that the reading describes
     - on the falling edge that follows
   * - ``q``
     - just after that falling edge
     - on the next rising edge
   * - register port
     - just after a rising edge, for one cycle
     - on the next rising edge, read data at the falling edge

The logic registers every reading once more on the rising edge after it samples it, so a code set at rising
edge k moves the code again at edge k + 3, the three cycles of delay of the loop. Reset is held for four
cycles and released just after a rising edge. An unknown output bit fails the run.

Lock time is measured from the cycle in which the control register is written after reset. The codes count
as settled from the first cycle after which, to the end of the run, injection is on, the band is that of the
last cycle and the fine code stays within 2 codes of its mean over the last 32 cycles. The bench also takes
the cycle at which the ``lock`` output rises for the last time. A case needs both within 25 us.
``run_until_lock`` stops when every lane has held ``lock`` for 32 cycles. In the cases that end at lock, a
lane that has held lock is retired. Its plant is no longer stepped, its inputs stay as they were and its copy
of the logic is held in reset, which makes it nearly free to simulate. Its registers are then the values that
a monitor read without a strobe (status, calibration, scaled gains and codes in turn) in the four cycles
before, and in the last four cycles of a run for a lane that never held lock. The bus rests at status
otherwise, because a changing address costs Icarus time in every lane.

``cold_start(plants, n_ratios, mode)`` gives the model bench the lock time from cold start in automatic,
forced stochastic or forced fallback mode, one lane a plant.

Plants
------

Every case uses ``Params.synthetic``: 64 bands spaced by 11.1 MHz and a fine range that moves the skew by a
fixed step a code, 6 ps at N = 8, 5 ps at N = 12 and 4 ps at N = 16 unless a case says otherwise, so that
the fine range covers about 2.8 to 3.7 bands. A band position x places the target x bands above the mid-scale
frequency of one band. A counter phase p starts the divider p of one divider cycle (N line periods) along. A still line
(``harness.Still``) keeps the divider's count and wrap at their first values, opens no window and reads 31
ones and the sign arbiter set, for a given number of cycles from power-up.

Cases
-----

.. list-table::
   :header-rows: 1
   :widths: 18 40 42

   * - Case
     - Stimulus
     - Checks
   * - startup
     - N = 16, reset to lock
     - codes 128 and 32 with injection off until the first bit of the search ends (8 running cycles and 41 of
       the bit), no bias restart, lock within 25 us, stochastic mode, codes register, lock code 16 codes
       inside the fine range, mean skew over the last 32 cycles within one code's skew
   * - startup_still
     - N = 8, 12 and 16 with the line still for the first 100 cycles, and N = 16 still for 250
     - the codes leave the preset no earlier than 8 running cycles and the first bit after the line starts,
       one bias restart only where the line is still past 200 cycles, lock within 25 us in the band of the
       model's lock point, no fallback
   * - band_search_n8, n12, n16
     - band positions 0 to 0.95 in steps of 0.05, 20 counter phases each, automatic mode
     - every run locks within 25 us with its lock code 16 codes inside the fine range, none in fallback
   * - calibration
     - N = 8, ten threshold draws at 8 ps sigma and 8 ps a code, cold start
     - stochastic mode, G (calibration register) within 15% of the converter's slope over one fine code either
       side of its centre, scaled ki and kp within one of the rule for that G, lock within 50 us
   * - calibration_fails
     - N = 8, 12 and 16, popcount stuck at 31 and toggling between 0 and 31, sign arbiter working
     - fallback selected, lock within 25 us, and held for 100 us with no drop and no loss-of-lock bit
   * - fallback_forced
     - N = 8, 12 and 16 in forced fallback
     - as calibration_fails
   * - injection_stochastic, injection_fallback
     - N = 8 and 16, the line set 0.2 to 1.0 band off the target when injection comes on (below it in even
       phases, above it in odd ones), 20 start phases each, automatic and forced fallback mode
     - lock within 25 us, no fallback in automatic mode
   * - drift
     - N = 16, line frequency ramped by 1e-5 a cycle either way after lock for 4,000 cycles, three phases
     - at least one band move, lock output never drops, no loss-of-lock bit, no invalid cycle, skew within
       20 ps
   * - drift_n8_stochastic, drift_n8_fallback
     - N = 8 with 3.4 and 4.0 ps a code (163 and 139 codes a band), band positions 0, 0.1, 0.2, 0.8 and
       0.9, the line ramped by 1e-5 a cycle either way for 5,500 cycles after lock, automatic and forced
       fallback mode
     - first lock within 25 us in the right mode, at least one band move, no loss-of-lock bit and lock at the
       end, at most one lock drop of at most 256 cycles (the measuring band move), skew within 20 ps while
       lock is high, coarse step register within 5% of the plant's step for the first move
   * - large_gain
     - N = 8, 8 ps sigma and 6 ps a code (G of 8.3 codes a fine code), four phases
     - lock within 25 us in stochastic mode
   * - registers
     - one copy, the register port alone and in lock
     - reset values, every writable field and its output, the restart bit, manual mode, out-of-range N and
       writes to read-only or unmapped addresses (ignored, sticky error until a status read), N and mode
       changed in lock (restart and relock), the reset gains stable up to 1.25 times the largest accepted G
       of 20.48 with three cycles of delay, and a loss of lock with the bus idling at status, both with a read strobe in every cycle
       (the bit must show once) and polled later

The injection cases print the residual that the logic saw, from the line frequency in the first cycle with
injection on. G and the slope are in converter codes a fine code. The slope is the secant of the plant's mean
transfer over one fine code either side of the converter centre (``model.calibrated_gain``). The case line
also gives G against the secant over the dither that the logic actually ran, which tells a wrong freeze point
from a wrong correlation. Calibration dithers about two codes in turn and keeps the larger secant, and that
figure is taken over the first of the two dithers, about the frozen code.
