Operating point of the injection testbench and the core at ff
=============================================================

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

The 1 Tohm shunt then let sample 1 through, but in the CI rehearsal of commit 94b2131 sample 2 failed every
stepping method at 1 Tohm and hung in the transient operating point. With 10 Gohm at every node, the value
that the loop bench's transistor decks start from, both samples converged at the first attempt (operating
point only, the same decks and start-up file).

The loop bench's transistor decks had lost their shunt on the multiplexer's branch, where the core at ff
converged without it. On the merged netlists the free-running core pre-run at ff hung in the transient
operating point in both samples (over 13 minutes of CPU each) in a run of the loop bench at ff on commit
eb27693, because a deck without a shunt has no restart ladder.

With the 10 Gohm shunt the testbench then failed every stepping method in ss sample 2 and hung in the
transient operating point again (signoff sim at ss, commit 6a506b2). A differential kick on the ring
(``.ic`` of 1.6 and 1.0 V on the third cell's outputs, held during the operating point and released at the
start of the transient) together with the shunt converged at once in all six samples (operating point only,
the same decks and start-up files).

Fix: the injection testbench carries the 10 Gohm shunt and the kick, and the loop bench's transistor decks carry it again
with their restart ladder (1e10, 1e8, 1e11, 1e7 ohm). The pending row mux_floating_island stays until the
node that floats is found and given a DC path in the circuit.
