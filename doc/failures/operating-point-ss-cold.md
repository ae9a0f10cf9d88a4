# Whole-circuit operating point fails at ss_cold

The first sign-off run lost every full-circuit run at ss_cold: gmin stepping, source stepping and the transient fallback all failed, and the nodes read nan. The analog blocks alone, with their gates on fixed levels, and the sequencer with a few shifters alone both converged at the same corner.

Cause: not found in the circuit. The same deck converged when the transient fallback took 10 ns steps instead of its default 100 ns.

Fix: every full-circuit deck sets `optran 1 1 1 10n 20u 0`, so where gmin and source stepping fail the operating point comes from 20 us of transient with the sources held, in 10 ns steps. Skipping the stepping altogether made the transient fallback itself fail at ff_hot, where the stepping converges. The sequencer's safe state now also puts every DSE plate on agnd or the summing node, and the benches give the bias core a .nodeset at its started state.
