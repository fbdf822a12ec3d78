Retime output node at the operating point
=========================================

Failure: the stdc bench's operating point needed ngspice's fallbacks. At ff sample 4 gmin stepping and
source stepping both failed and only the transient operating point converged. At ff samples 1 to 3 gmin
stepping failed and source stepping converged.

Cause: the output node z of every TSPC flop in hs_retime has no DC path while ckn is low, that is while
refclk is high. Its pull-up is off because y is precharged high, and its pull-down is off because ckn is
low. The bench starts with refclk high so that both edge gates are reset before the first reference edge,
and in the operating point the 32 z nodes sat at 1.07 to 1.24 V at ff, held only by leakage at -40 C. The
q outputs then sat near mid rail as well. In the loop the same node floats for half of every 20 ns
reference period, so the fault lies in the cell and not in the bench.

Fix: each flop has a weak keeper, an inverter from q back to z (nfet 0.42/2, pfet 0.42/1). The flop's
pull-up (pfet 0.84/0.15) and pull-down stack (two nfets 0.42/0.15) are about nine and ten times stronger,
so they still set z on the sampling edge. With the keeper, z0 reads 0 V at ff and the operating point
converges by source stepping in all five samples, without the transient fallback.

Runs (schematic, an ``op`` of the stdc bench alone on a hand copy of the deck, seeds as signoff's samples,
with ``SPICE_USERINIT_DIR`` at signoff's start-up file):

.. list-table::
   :header-rows: 1

   * - Cells
     - ff, samples 1 to 5
     - ss, samples 1 to 5
   * - without keeper
     - source stepping in samples 1 to 3, transient fallback in sample 4, true gmin stepping in sample 5,
       z0 at 1.07 to 1.12 V
     - gmin stepping in every sample, z0 near 1.71 V through the pfet's leakage at 125 C
   * - with keeper
     - source stepping in every sample, z0 at 0 V
     - not rerun

gmin stepping still fails at ff with the keeper. What is left at mid rail there is the set of internal
nodes of series stacks with one device off (the arbiters' pa_mid and pb_mid, the flops' a, the edge gates'
skeep_p). They are set by subthreshold currents of about 1e-15 A at -40 C, below gmin, and no device reads
them.

The retime flop's other dynamic node, y, holds the sampled bit while refclk is low (10 ns at the 20 ns
reference) and is read through z when the filter samples q on the next rising edge.
