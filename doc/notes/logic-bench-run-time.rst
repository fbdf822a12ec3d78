Logic bench run time
====================

The logic bench runs about 1,600 cold starts (1,200 in the band search cases, 400 in the injection cases)
of some 900 reference cycles each, so its CPU time is set by the cost of one copy of the logic for one
cycle. Icarus takes about 260 us for it when the converter reading changes, of which about a third is the
31-step popcount loop of ``hs_filter``, which stays as it is because the transistor loop co-simulates it.
The Plant takes about 90 us of Python a cycle, most of it in building the 32-bit reading bit by bit.

Attempts, each timed with ``python3 -m hipspan.logic_bench`` on one core (RTL with the model):

1. One simulation a case, with every run of the case as a lane of ``hs_logic_bank`` and one packed read of
   the outputs a cycle: 171 s for ``band_search_n16``, 714 s for the whole bench.
2. The popcount of ``hs_logic`` taken with ``$countones``, in the logic's own change: about 20% less Icarus
   time on a copy, measured with a plain testbench of 20 lanes.
3. A lane that has held lock for 36 cycles is retired and its copy of the logic held in reset, with its
   registers kept from a monitor that reads them without a strobe: 138 s for ``band_search_n16``, the same
   figures as before.

The whole bench stays above the aim of about 5 CPU-minutes. It took 702 s of CPU and 11.8 minutes on one
core in ``signoff sim build/scratch/h3.toml logic --corner tt`` at 00:41 UTC, three quarters of it in the
band search and injection cases. A plant that compares the decision with all thresholds at once would save
about 15% more. The phases and steps of the cases are not reduced.

Further attempts, each with ``python3 -m hipspan.logic_bench`` on one core (RTL with the model). Eight other
simulations shared the machine with about 16% steal, and one case took 64 to 87 s of CPU with the same code,
so single figures are good to about 15%.

4. The bank in Verilator through cocotb: a build of 10 lanes took 44 s of CPU and one of 400 lanes 594 s, so
   the builds alone would exceed the aim. Not kept.
5. ``$countones`` in ``hs_filter``: a plain testbench of 20 lanes and 3,000 cycles went from 16.1 to 12.2 s
   (268 to 203 us a lane and cycle).
6. As 5, with the Plant's arbiter bits taken from its sorted thresholds, and the monitor's bus resting at
   status except in the four cycles before a lane stops: 499.8 s for the whole bench at 05:41 UTC.
7. As 6, with the band search and injection cases run ten lanes at a time in one simulation, each group after
   its own reset. Icarus alone takes 119, 190, 235, 263 and 261 us a lane and cycle at 5, 20, 40, 80 and 160
   lanes (plain testbench, 1,000 cycles), and a 400-lane image also takes seconds to load. The injection cases
   went from 112.2 to 80.4 s with the same figures, and the whole bench took 363.5 s at 06:10 UTC.
8. As 7, with the filter's clamps and error as continuous assignments instead of a function and a process
   (5% fewer instructions for a 200-cycle run of 20 lanes under callgrind, load included) and the Plant's
   edge loop in line (63 to 17 us a cycle, readings unchanged over 9,000 test cycles): 304.4 s for the whole
   bench at 06:25 UTC, with the band search cases at 60.6 to 64.1 s and the injection cases at 41.3 and
   32.2 s.

The last run is 4.4 s above the aim of 300 s, on a loaded machine. The phases, steps and residuals of the
cases are as before.
