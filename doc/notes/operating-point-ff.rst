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
its operating point converged in every sample.

With the bias of the three-percent tail spread (design note "Line frequency spread under mismatch") the
same pre-run at ff sample 2 failed again in the CI run of commit 8729ef5: every stepping method failed, and
the transient operating point was repeated for each event iteration of the co-simulated filter, more than
ten times in 30 minutes. ``op`` decks made from that pre-run (schematic, signoff's start-up file) show how
much the convergence depends on the shunt: at ff sample 2, 1e7, 1e8 and 1e10 converged by dynamic gmin
stepping and 1e9 failed every stepping method. At 1e10 (10 Gohm, at most 0.19 nA a node) the pre-runs of all
six samples converged by dynamic gmin stepping, and the ff sample 2 pre-run itself passed its operating point
and started its transient, so the transistor decks now carry 10 Gohm. vcn moved by under 2 mV between
1e7 and 1e10. The loop at ff sample 2 has not run through with it, and the circuit fix of the island stays
open.

Circuit fix, tried and not taken (design note "Multiplexer path difference", section Bleeds not taken):
hs_mux tied each pair's drains to the outputs through high-resistance poly (W = 0.35,
L = 100) and each pair's tail to the shared tail through a weak nfet (W = 0.42, L = 4, gate on vdd), so that
the island had a DC path of its own. A small operating-point deck (hs_mux alone, reference pair deselected, inputs and biases
through resistors, no shunt, ``signoff sim`` on a scratch configuration at ff, schematic) read:

.. list-table::
   :header-rows: 1

   * - hs_mux
     - ref_tail (V)
     - ref_dn (V)
     - ref_dp (V)
     - convergence
   * - without bleeds
     - 0.124
     - 0.124
     - 0.124
     - dynamic gmin stepping
   * - with pfet drain bleeds (W = 0.42, L = 4)
     - 1.087
     - 0.838
     - 1.090
     - direct
   * - with poly drain bleeds (tried, not taken)
     - 0.784
     - 0.766
     - 0.784
     - direct

The loop bench was not rerun without its shunt. The bleeds' effect on the multiplexer path difference is in
the design note "Multiplexer path difference".

Because the outcome depends so much on the shunt, the loop bench now watches each transistor deck's log and
restarts a deck whose stepping methods all fail (ngspice reports the transient operating point) at the next
of 1e10, 1e8, 1e11 and 1e7, the last one run through whatever happens. In a hand run of the loop bench at ff
sample 2 (signoff's seed, header and start-up file), the first core pre-run converged at 1e10, and the second,
at the band that the first one found, failed at 1e10 and converged by dynamic gmin stepping at 1e8 after the
restart. That run was not continued to the settling and transistor runs.

The hand run of the loop bench at ff (``signoff sim signoff/hipspan.toml loop --corner ff``, both samples,
schematic, commit 085bc41) then ran through at sample 2. The first core pre-run converged at 1e10; the
second pre-run, both held pre-runs and the transistor run each failed at 1e10 and converged at 1e8 after
the restart. The settling run locked (mean error 0.19, codes 115 and 116), the transistor run counted 16
in every window with the right sign, and bias_move_mv was 0.120. Sample 2's held
pre-runs, both restarted, took 1,442 s together, and sample 1's, which converged at once, 1,336 s.
