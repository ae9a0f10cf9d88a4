# 'Timestep too small' in the sequencer

A few mismatch samples of baseline stopped at a clock edge or at the first time point with 'timestep too small', on a node of the sequencer (the D input of the frame toggle). Other samples and other corners ran through, and reltol 1e-3 stopped the same way on nominal runs.

Fix: the sign-off options raise the Newton floors to vntol = 100 uV and abstol = 100 pA. With the ff_hot sample that failed, vntol alone, abstol alone or a larger gmin each let it run, and the baseline moved by less than 3 uV between them. vntol was kept, because it loosens only the nodes near ground, which are the logic's, while reltol still sets the tolerance of the analog nodes near 1 V.

The next sign-off run still stopped at ss_cold on the frame toggle's D input and on its output. The synthesised netlist had no wire load at all, so the logic nets switched in picoseconds. The netlist writer now hangs an estimated 5 fF cparasitic on every net of the sequencer, and the same ss_cold deck then ran both transients through.

A third run still lost 5 of the 16 ss_cold mismatch samples of baseline, each on the D input of the frame toggle at a clock edge. Taking that input from the half toggle instead of the toggle's own output moved the trouble but did not end it, and neither did a larger gmin, abstol or wire load. With 5 ns clock edges from the bench instead of 2 ns, the two samples that still stopped ran through. The benches' clock and reset edges are now 5 ns, still behind 50 ohm.

The report of 'trouble' names the first node that fails the Newton test, and that is always a node of the first instance of the sequencer: moving the frame toggle's inverter to the end of the netlist moved the report to the next cell. The trouble is therefore not in the toggle, and the report does not say where it is. Three changes were tried on ss_cold baseline decks of seed 4, which stopped at 1.0 us, and of seeds 2 and 5, whose runs with the sign-off options were not finished:

| change | seed 2 | seed 4 | seed 5 |
|---|---|---|---|
| method trap | ran, 67.9 / 46.4 uV | ran, 55.7 / 69.8 uV | stopped at 4.0 us |
| gmin 1e-10 | ran, 660.7 / 640.3 uV | ran, 65.9 / 71.4 uV | ran, 62.0 / 52.2 uV |
| trtol 1 | ran, 66.7 / 47.0 uV | ran, 59.5 / 70.3 uV | ran, 57.4 / 49.3 uV |

(vout - agnd of bank B / bank A.) A gmin of 1e-10 S leaks the held charge and moves the baseline past its limit, so it is no fix. With trtol 1 set in the baseline deck, `signoff sim signoff/alkis.toml baseline --corner ss_cold` ran all 16 samples.

The next CI run stopped in nominal runs: convert at ss_cold at the 12 us edge of its second transient, and transfer at tt at the reset edge of its second transient. Both came after `reset`, which reads the .option lines again and drops an option set in the control block. With trtol 1 moved into the sign-off options, the CI run after that stopped once more, in transfer at ss_cold at the 3 us edge of its fourth transient, and was ended there.

What the stops have in common: each comes 1.7 to 2.5 ns into a clock or reset edge of 5 ns, when the edge is near the logic threshold, and the step then falls to 2.5e-20 s without Newton converging. itl4 50 gave the same stop at the same time. A 10 ns maximum step, cshunt 0.1 fF, trtol 1 and abstol 1e-9 each moved a stop to another edge or removed it; so did a change of 5 to 10% in reltol, vntol or rshunt, which shows that the stops depend on the whole history of time steps and that one case passing proves little. cshunt 1 fF moved the baseline by up to 0.23 mV, so the baseline is sensitive to femtofarads on some node, which the drawn core will have to answer.

Counts on 6 us ss_cold mismatch decks of baseline, seeds 1 to 16 (one transient each, after the operating point):

| options and sources | stopped |
|---|---|
| sign-off options, clock edges of one straight piece | 2 of 16 |
| the same with every rppd replaced by an ideal resistor | 2 of 16 |
| trtol 1 | 0 of 16 |
| sign-off options, each 5 ns edge in 20 straight pieces (seeds 1 to 32) | 0 of 32 |

Fix: the benches' clock and reset sources are piecewise-linear ramps of 20 pieces (benches/clocks.spice, written by benches/edges.py), the same waveform, so that ngspice puts a breakpoint every 0.25 ns on each edge and can't take a long step across one. trtol 1 is no longer set. The next `.ci/run` on a clean clone (2026-12-23 06:28 UTC) ran every transient of every row through, with none stopped.
