Logic bench simulated an older RTL
==================================

The harness built the Icarus image of a lane count only when ``build/logic/icarus_N/sim.vvp`` was missing, so
a run outside signoff reused an image built from an earlier ``rtl/``. The first runs of the band search and
injection cases (400 and 200 lanes) therefore reported failures that the logic no longer had, for example
57 slow runs and 38 in fallback at N = 16.

Fix: ``hipspan.harness.simulate`` builds each lane count once in every process, whatever the folder holds.
Under signoff the run folder starts empty, so signoff runs were never affected.

Run: ``python3 -m hipspan.logic_bench`` from 23:32 to 23:44 UTC, whose band and injection figures are void.
