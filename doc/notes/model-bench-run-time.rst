Model bench over its time limit
===============================

Failure: the first model bench run (``signoff sim build/scratch/model.toml model --corner tt --samples 0``,
schematic) was stopped by signoff after 10 minutes, before it printed a figure. The line deck had spent about
7 minutes on its fine DAC loop and 30 s on each frequency probe, and the converter deck had not started.

Cause: three parts of the first cut were far dearer than planned.

- The fine DAC loop ran 256 operating points with the ring free. Each point found the ring's unstable
  balance by gmin stepping, at about 1.6 s a point.
- The divider was in the line deck for the select window, so every frequency probe carried its flops and
  their fast internal edges.
- The converter deck swept 36 reference cycles of 20 ns. A hand run of its first 45 ns took 64 s of analysis
  (1,190 accepted time points, 49 s of it loading the device models), so the whole sweep would have taken
  about 17 minutes.

Fix:

- The select pair parks the ring on the held reference for the fine DAC loop, so each operating point
  converges in about 90 Newton iterations (0.17 s). A DC sweep of the same codes was tried and took 0.48 s a
  point, because every point after the first needed gmin stepping.
- The window is measured in a deck of its own, the divider on an 800 MHz line with a multiplexer as its
  select load. Its open and close delays were the same at 400 and 800 MHz (262 and 304 ps at tt, nominal
  devices), so one frequency serves.
- The converter sweep is eight skews from -21 to +21 ps in 6 ps steps after one settling cycle, with the
  time step allowed up to 400 ps between edges. The fit spreads the arbiters that change inside one step
  evenly over it, and places those that never change at normal quantiles beyond the sweep.
- The line probes are 24 ns long at four coarse codes and three fine codes.

With these changes a run takes 322 and 335 s of CPU at tt (samples 1 and 2 of ``signoff sim
build/scratch/model.toml model --corner tt -j 1``): 143 and 146 s for the line deck, 16 and 17 s for the
window deck, 156 and 163 s for the converter deck, and the rest for the two cold starts in Icarus. That is
still over the plan's 5 CPU-minutes a run, and the converter's eight cycles are the largest share.
