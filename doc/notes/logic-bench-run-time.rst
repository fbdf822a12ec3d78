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
