# 'Timestep too small' in the sequencer

A few mismatch samples of baseline stopped at a clock edge or at the first time point with 'timestep too small', on a node of the sequencer (the D input of the frame toggle). Other samples and other corners ran through, and reltol 1e-3 stopped the same way on nominal runs.

Fix: the sign-off options raise the Newton floors to vntol = 100 uV and abstol = 100 pA. With the ff_hot sample that failed, vntol alone, abstol alone or a larger gmin each let it run, and the baseline moved by less than 3 uV between them. vntol was kept, because it loosens only the nodes near ground, which are the logic's, while reltol still sets the tolerance of the analog nodes near 1 V.

The next sign-off run still stopped at ss_cold on the frame toggle's D input and on its output. The synthesised netlist had no wire load at all, so the logic nets switched in picoseconds. The netlist writer now hangs an estimated 5 fF cparasitic on every net of the sequencer, and the same ss_cold deck then ran both transients through.

A third run still lost 5 of the 16 ss_cold mismatch samples of baseline, each on the D input of the frame toggle at a clock edge. Taking that input from the half toggle instead of the toggle's own output moved the trouble but did not end it, and neither did a larger gmin, abstol or wire load. With 5 ns clock edges from the bench instead of 2 ns, the two samples that still stopped ran through. The benches' clock and reset edges are now 5 ns, still behind 50 ohm.

The report of 'trouble' names the first node that fails the Newton test, and that is always a node of the first instance of the sequencer: moving the frame toggle's inverter to the end of the netlist moved the report to the next cell. The trouble is therefore not in the toggle. In the three ss_cold draws that still stopped (seeds 2, 4 and 5, in deck runs of baseline), three changes were each tried:

| change | seed 2 | seed 4 | seed 5 |
|---|---|---|---|
| method trap | ran, 67.9 / 46.4 uV | ran, 55.7 / 69.8 uV | stopped at 4.0 us |
| gmin 1e-10 | ran, 660.7 / 640.3 uV | ran, 65.9 / 71.4 uV | ran, 62.0 / 52.2 uV |
| trtol 1 | ran, 66.7 / 47.0 uV | ran, 59.5 / 70.3 uV | ran, 57.4 / 49.3 uV |

(vout - agnd of bank B / bank A.) A gmin of 1e-10 S leaks the held charge and moves the baseline past its limit, so it is no fix. trtol 1, a tighter truncation-error control for gear, ran every draw tried; set in the baseline deck's control block, it then ran all 16 ss_cold samples of `signoff sim ... baseline --corner ss_cold`.

The next CI run stopped the same way in nominal runs: convert at ss_cold at the 12 us edge of its second transient, and transfer at tt at the reset edge of its second transient. Both came after `reset`, which reads the deck's .option lines again and drops an option set in the control block, so these ran at trtol 7. Short decks that began at the failing step did not stop, so the failure depends on the whole time-step history. Each of trtol 1 (as an .option line), abstol 1e-9, and moving the sequencer to the end of the netlist let the transfer case through; itl4 50 and a 10 ns maximum step did not, and the maximum step moved the convert failure to 11 us. With trtol 1 the convert case ran through too.

Fix: trtol = 1 in the sign-off options, so that every run carries it. A transient takes about 1.7 times as long. The variants above spread vout at Cx = 0 over about 8 uV, which is the simulator's floor on the baseline row.
