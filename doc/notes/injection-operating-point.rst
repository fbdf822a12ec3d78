Operating point of the injection testbench at ff
================================================

Failure: after the bias and DACs of the range budget and the multiplexer with the kept feedback share were
merged, the injection testbench at ff sample 1 (``signoff sim signoff/hipspan.toml injection --corner ff``,
schematic, commit 3533834) failed dynamic gmin, true gmin and source stepping in its first operating point,
and the transient operating point that ngspice tries last had not finished after 9 minutes of CPU. Sample 2
ran through in 151 s. The same bench on the multiplexer's own branch, with the bias before the range budget,
had run both samples at ff.

Runs: the deck's circuit with the same start-up file and seed, operating point only, three variants.

.. list-table::
   :header-rows: 1

   * - Variant
     - Operating point
   * - 1 Tohm shunt at every node (``rshunt=1e12``)
     - converged after gmin stepping failed
   * - 50 gmin and 50 source steps
     - failed
   * - nodeset on the multiplexer's outputs
     - failed

Fix: the deck carries the 1 Tohm shunt, which is far above any leakage path of the line, and the pending row
injection_operating_point stays until the node that floats is found. The loop bench's transistor decks
converge without a shunt at every corner and sample on the multiplexer's branch, and keep their restart
ladder of shunts for a deck that does not.
