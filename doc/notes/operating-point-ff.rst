Operating point of the core at ff sample 2
==========================================

Failure: in the CI run of commit f61a5a3 the loop bench's first core pre-run at ff sample 2 found no
operating point. Dynamic and true gmin stepping and source stepping failed, and ngspice's transient
operating point then made no progress for 40 minutes, so the run was ended by hand to let the rest of the
CI run finish. At ff sample 1 and tt sample 1 the same deck needed true gmin stepping, and at the other
samples dynamic gmin stepping was enough.

Cause: the multiplexer's drain switches (design note "Falling reference edge") leave the deselected pair,
its tail and its two drain nodes as an island that only leakage ties down. At -40 C the leakage is too small
to give the solver a usable DC path. An ``op`` of the same deck settled the island's tail at 1.6 to 37 mV,
depending on the shunt below.

Fix: the loop bench's transistor decks (the pre-runs and the ten transistor cycles) add
``rshunt=1e11``, a 100 Gohm resistor from every node to ground, at most 19 pA a node. On the ff sample 2
deck with signoff's start-up file, ``op`` then converged by dynamic gmin stepping, with vcn at 837.89 mV
against 837.92 mV with a 1 Gohm shunt. 1 Tohm was not enough. The settling run's deck is unchanged, because
its operating point converged in every sample. A circuit fix that gives the island its own DC path (a weak
precharge of the deselected drains) is open.
