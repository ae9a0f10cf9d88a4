# Whole-circuit operating point fails at ss_cold

The first sign-off run lost every full-circuit run at ss_cold: gmin stepping, source stepping and the transient fallback all failed, and the nodes read nan. The analog blocks alone, with their gates on fixed levels, and the sequencer with a few shifters alone both converged at the same corner.

Cause: not found in the circuit. The same deck converged when the transient fallback took 10 ns steps instead of its default 100 ns.

Fix: every full-circuit deck sets `optran 1 1 1 10n 20u 0`, so where gmin and source stepping fail the operating point comes from 20 us of transient with the sources held, in 10 ns steps. Skipping the stepping altogether made the transient fallback itself fail at ff_hot, where the stepping converges. The sequencer's safe state now also puts every DSE plate on agnd or the summing node, and the benches give the bias core a .nodeset at its started state.

Later the stepping was made to work. Op-only runs of the front end at ss_cold, each with `.nodeset` on a part of the transient fallback's solution, showed that gmin stepping converges with the logic's nodes alone (569 nodes, 39 s) and with the analog nodes alone (213 nodes, 22 s), and then with the 33 nets of the signal path set to vref (22 s). Those 33 nets (agnd, agcd, ref, det, the detector outputs and Cf plates, vout, and the DSE's op-amp output, summing node, offset-storage and feedback plates, tracking nodes and bank plates) now carry `.nodeset` to vref in `benches/frontend.spice`. The values come from the design and not from a saved solution, so no bench reads another run's results. At ss_cold the operating point took 2149 Newton iterations (16.7 s) by dynamic gmin stepping, against 11420 iterations (97.5 s) through the failed stepping and the transient fallback before. At tt and ff_hot the same circuit took 2115 and 1963 iterations with the nodesets and 2114 and 2016 without them. The circuit itself now takes more than the 1730 and 1638 iterations it took before the changes of `first-result-after-reset.md`, since the path of the gmin stepping moves with the circuit. 20 us runs at ss_cold at 0 and 2 pF, with the DSE op-amp's cz still tied low (attempt 2 there), read vout at the ends of T3 of frames 1 to 5 within 0.1 uV of the same runs through the transient fallback. The `optran` line stays as the fallback.

With the leaner shifters (`level-shifter-fourth-window.md`), the stepping failed again in part of the runs, now at tt as well: at reltol 3e-4, the nominal `convert` run lost both of its operating points to the fallback, and so did 7 of 16 baseline mismatch samples at tt. Each fallback costs about 50 CPU-s with Sparse 1.3 and about 25 CPU-s with KLU. `.nodeset` on every shifter's latch and stage nodes at the level that its control gives in the safe state made baseline samples 1 to 4 converge by dynamic gmin stepping with Sparse 1.3 (samples 1 and 4 had not), but the nominal `convert` run still failed. With KLU as the solver, the nominal run converged and samples 1 and 4 failed again, so whether gmin stepping ends turns on the pivoting. Attempts that did not help, each an operating point alone of sample 1 at tt: a DC iteration limit of 300 and of 1000, 50 gmin steps, and the transient operating point without any stepping, which stopped on 'timestep too small' at the sequencer's inverted half toggle (n27). The transient operating point with the sources held succeeded only after source stepping had run.

Attempt: `optran 1 1 0 10n 20u 2u`, gmin stepping first and, where it failed, the transient operating point with the supplies ramped over its first 2 us, without source stepping. Operating points alone, KLU, reltol 3e-4: baseline sample 1 at tt took 63 CPU-s through the failed stepping and the old fallback, 52 CPU-s through failed gmin stepping and the ramp, and 28 CPU-s through the ramp alone, with the same vout and agnd within 0.1 nV. In whole runs the ramp failed. The model's switch block run at tt, whose gmin stepping fails, read CD1's output at 0.904 V at the end of auto-zero against 1.000 V through source stepping and the fallback, and did not follow the ground's 125 mV step, so `model_sensitivity` read 20.7 %. In `drift`, whose first operating point went through the ramp, the run at 27 C read vout - agnd at 0.92 V and the run at 105 C stopped on 'timestep too small' at n27. ngspice's own notes on `optran` call the supply ramp not yet established. The ramp was dropped, and every deck keeps `optran 1 1 1 10n 20u 0`. The fault stays open: about a third of the mismatch samples still reach their operating point through the fallback, about 60 CPU-s each with KLU.

Two more attempts, each an operating point alone of the baseline's mismatch samples 1 to 16 at tt with `optran 1 1 0`: with the dynamic gmin stepping's factor at its default of 10, samples 1, 4, 13 and 15 failed; with a factor of 2, samples 5, 7, 8, 10 and 16 failed and 1, 4, 13 and 15 converged, each to the same vout within 0.1 nV. With 10 and 50 gmin steps instead of the dynamic stepping, all six samples tried failed on a singular matrix at a high-voltage device's internal bulk node. Which samples converge turns on the path of the stepping and not on its step, so the default stays.
