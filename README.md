# ALKIS

ALKIS is a capacitance front end for the electrode interface chip of an electrical capacitance tomography system, drawn at transistor level on IHP SG13G2. It measures Cx of 0 to 2 pF between a source and a detecting electrode that each carry 150 pF of cable and electrode stray, and gives 62.5 mV/pF x 16 pF / Cf at a single-ended output referred to its analog ground, where Cf is a cap_cmim and follows the die's MIM capacitance (125 mV at full scale with Cf at 16 pF). The technique is correlated double sampling in a pseudo-differential pair of switched-capacitor detectors, after "Analysis of Nonideal Effects on a Tomography-Based Switched-Capacitor Transducer" (Peng and Chan), sections II and III. Its baseline at Cx = 0 is below 0.1 mV at typical, where the discrete switched-capacitor readers that the same paper reviews in its introduction leave tens of millivolts.

```
 vref ─► AGND buffer ─► agcd (detectors' ground) ─────┬────────────┐
 vref ─► AGND buffer ─► agnd (DSE ground, output reference) ─────────────────┐
 vref ─► REF buffer ─► S_EH ─┐                         │            │        │
                vss ─► S_EL ─┴─► exc ══ Cp1 150 pF     ▼            ▼        ▼
                                 ║ Cx 0..2 pF      ┌─► SN1 ─► CD1 ─► out1 ─► DSE ─► vout
                                det ══ Cp2 150 pF ─┤                         ▲
                                                   └─► SN2 ─► CD2 ─► out2 ───┘
 phi1, phi2, rst_n (1.2 V) ─► sequencer (sg13g2_stdcell) ─► 22 level shifters (1.2 V to vdd) ─► switch gates
 bias (beta multiplier on rppd, with start-up) ─► CD1, CD2, DSE, REF and both AGND buffers
```

## Results

Every figure below comes from one `.ci/run` on a clean clone of commit 09a961b, started 2026-12-25 01:33 UTC and green in 1775 s. Both `signoff run signoff/alkis.toml` and `signoff run signoff/alkis_core.toml` compared the lock, passed it and ended in SIGNOFF PASS. `signoff/pending` holds the eight-electrode multiplexing, which is not built, and the CI time, which misses 25 minutes and 150 CPU-minutes. The table is written by `make datasheet` from that run's `values.csv`, and `doc/datasheet.md` carries the same table. Every row that instantiates the core (the full-circuit rows, `loop`, `noise` and the model's transistor runs) simulated its extracted netlist; the other blocks are their schematics with estimated wire loads, which is why signoff's own tables call every row "met on the schematic". The model's rows take their parameters from block runs at the same corner, on the same extracted core.

<!-- results begin -->
<!-- written by python3 -m alkis.datasheet; do not edit -->
From the clean-clone `.ci/run` of commit 09a961b, started 2026-12-25 01:33 UTC, green in 1775 s.

| row | limit | figure | from | bench |
|---|---|---|---|---|
| function_tt | 118.75 to 131.25 mV | tt 124.5 mV, normalised to the corner's cap_cmim value | transistors, extracted core | convert |
| function | 118.75 to 131.25 mV | tt 124.5; ss_cold 124.6; ff_hot 124.5 mV, normalised to the corner's cap_cmim value | transistors, extracted core | convert |
| sensitivity | -2 to 2 % | tt -0.4067; ss_cold -0.354; ff_hot -0.3962 %, normalised to the corner's cap_cmim value | transistors, extracted core | transfer |
| baseline | -0.5 to 0.5 mV | tt -0.0984 to 0.0796; ss_cold -0.1324 to -0.02077; ff_hot -0.003236 to 0.1515 mV | transistors, extracted core | baseline, 16 samples |
| drift | at most 3 fF | tt 0.5959 fF | transistors, extracted core | drift |
| linearity | at most 0.2 % of full scale | tt 0.005773; ss_cold 0.005558; ff_hot 0.003865 % of full scale | transistors, extracted core | transfer |
| settling | at most 0.1 % | tt 0.0188; ss_cold 0.0168; ff_hot 0.01048 % | transistors, extracted core | settling |
| detector_pm | at least 55 degree | tt 65.96; ss_cold 68.13; ff_hot 63.61 degree | transistors, extracted core | loop |
| startup | 0.95 to 1.05 | tt 1; ss_cold 1; ff_hot 1 | transistors, schematic | startup |
| power | at most 8 mW | tt 5.646 mW | transistors, extracted core | power |
| noise | at most 2 fF rms (stretch) | tt 1.658; ss_cold 1.393; ff_hot 1.961 fF rms | estimate from .noise, extracted core | noise |
| ref_buffer_pm | at least 55 degree | tt 75.21; ss_cold 76.15; ff_hot 74.14 degree | transistors, schematic | buffer_loop |
| agnd_buffer_pm | at least 55 degree | tt 72.13; ss_cold 73.41; ff_hot 70.75 degree | transistors, schematic | buffer_loop |
| dse_pm | at least 55 degree | tt 60.32; ss_cold 61.36; ff_hot 58.55 degree | transistors, schematic | dse_loop |
| model_agreement | -0.5 to 0.5 % | tt 0.08744; ss_cold 0.08712; ff_hot 0.04115 % | model against transistors, extracted core | model |
| logic_bench | at most 0 | 0 | RTL and gate-level netlist in Icarus | logic |
| logic_reset | at most 0 | 0 | RTL and gate-level netlist in Icarus | logic |
| flow_routing | at most 0 | 0 | routed sequencer, OpenROAD | flow |
| flow_setup_slow | at least 0 ns | 8.284 ns | routed sequencer, OpenROAD | flow |
| flow_hold_slow | at least 0 ns | 0.4429 ns | routed sequencer, OpenROAD | flow |
| flow_setup_fast | at least 0 ns | 9.284 ns | routed sequencer, OpenROAD | flow |
| flow_hold_fast | at least 0 ns | 0.1897 ns | routed sequencer, OpenROAD | flow |
| core_area | reported (stretch) | 174,851 um2 | layout | layout |
| drift_mismatch | at most 3 fF | tt sample 1 1.008; tt sample 2 0.5846; tt sample 3 0.5433; tt sample 4 0.7608 fF | transistors, extracted core | drift, 4 samples |
| vout_hold | at most 0.1 % of full scale | tt 0.05504; ss_cold 0.04744; ff_hot 0.04232 % of full scale | transistors, extracted core | convert |
| group_gap | at least 3 ns | tt 8.4; ss_cold 15.74; ff_hot 3.53 ns | transistors, extracted core | convert |
| supply | -0.1 to 0.1 mV/V | tt -0.0124 mV/V | transistors, extracted core | supply |
| powerup | at most 0.1 % of full scale | tt 0.03088 % of full scale | transistors, extracted core | powerup |
| model_sensitivity | -2 to 2 % | tt -0.3178; ss_cold -0.2654; ff_hot -0.3534 %, normalised to the corner's cap_cmim value | model, parameters from block runs | model_blocks |
| sensitivity_extracted | -2 to 2 % | tt -0.3744; ss_cold -0.3525; ff_hot -0.4262 %, normalised to the corner's cap_cmim value | transistors, extracted core as Magic gives it | transfer (alkis_core.toml) |
<!-- results end -->

<!-- faults begin -->
<!-- written by python3 -m alkis.datasheet; do not edit -->
| planted fault | what it does | result |
|---|---|---|
| no_startup | start-up devices removed from `bias.sch` | pass: caught by spec:startup: 3.644182e-08 (at least 0.95, at most 1.05) at ss_cold; 3 values from 3.6442e-08 to 0.99995, 2 outside |
| bank_b_sample_frame | bank B's sampling switches follow the frame toggle uninverted | pass: caught by spec:logic_bench: 658 (at most 0) at tt |
| halved_cf | the DSE's CF built from two units instead of four | pass: caught by spec:model_sensitivity: 99.4644 % (at least -2, at most 2) at ss_cold; 3 values from 99.275 to 99.464, 3 outside |
| bank_b_sample_open | one bank B capacitor of the DSE off out2 | pass: caught by spec:function_tt: 93.3686 mV (at least 118.75, at most 131.25) at tt |
| det_via_missing | one det Via3 of CD2 left out of the layout (`alkis_core.toml`) | pass: caught by lvs:alkis_core: 43 nets in the layout, 42 in the schematic; in the layout, port det lacks 1 sg13_hv_nmos source/drain; unmatched nets of the layout: net@(160.54,15.5) (1 sg13_hv_nmos source/drain) |
<!-- faults end -->

The noise figure is an estimate from `.noise`, folded by the sampling and averaged over 25 frames, because ngspice has no periodic noise analysis. The crossings of the ranges (`doc/crossings.md`, from `make crossings` on the extracted core of commit 09a961b, run on 2026-12-25) keep every block working and every row they run met. The least phase margins there are 63.6 degrees for the detectors, in auto-zero at ff_hot, and 58.3 degrees for the DSE, in auto-zero at ss, 3.0 V, -40 C with bcs passives. The baseline there moves with the supply by -0.005, +0.087, +0.090, -0.013 and -0.020 mV/V at tt, ss, ff, sf and fs, against about -0.4 mV/V at every process before the mend of the DSE's summing-node charge (`doc/failures/dse-supply-term.md`). The project's row `supply` reads the baseline at 3.0 and 3.6 V in one run at typical and holds its slope within 0.1 mV/V: -0.0124 mV/V in the run above, and the mend moved the baseline's window at ff_hot from -0.358 to -0.147 mV to -0.003 to +0.152 mV.

### CI time

CI is to finish within 25 minutes and 150 CPU-minutes on 8 cores, so that a 2-core machine can still run it within 120 minutes. The clean-clone run of 7f3f52d, started 2026-12-24 05:41 UTC with `HOME=$(mktemp -d) /usr/bin/time -v bash .ci/run`, took 1673 s of wall time and 11,430 s of user CPU (190 CPU-minutes); the run of f1880a2, with the same circuits and benches, took 1815 s and 12,592 s. The run of 09a961b above, with the same circuits and a one-line change to the two stability benches, took 1775 s and 12,225 s (204 CPU-minutes). Machines of this kind differ in speed by about 1.6 times, so runs on different days are not compared closer than that. All three miss the aim, which stays in `signoff/pending`. Before, the clean-clone run of 017e8bb took 2,793 s and 19,474 s, and that of c60e399 2,639 s of wall time, with no CPU time taken per run.

The table is what `.ci/run` of 7f3f52d printed (`alkis.citime`): each run's wall time from its folder's logs, its CPU time from `alkis.cpumeter`, which samples every process in the project's folders once a second. The before column is the wall time of the same bench in the run of c60e399, from its folders; CPU time per run was not taken then. logic and flow run from the project's root and the flow's own folder, so their CPU time is not sampled.

| bench | runs | wall a run (s), tt / ss_cold / ff_hot | CPU (s), tt / ss_cold / ff_hot | CPU in all (s) | before: wall in all (s) |
|---|---|---|---|---|---|
| baseline | 16 a corner | 68 to 144 / 72 to 118 / 60 to 94 | 1,428 / 1,484 / 1,150 | 4,062 | 7,623 |
| drift and drift_mismatch | 5 at tt | 359 to 445 | 1,743 | 1,743 | 2,291 |
| transfer | 1 a corner | 396 / 601 / 413 | 375 / 576 / 386 | 1,337 | 2,988 |
| model | 1 a corner | 229 / 319 / 232 | 337 / 435 / 329 | 1,101 | 1,181 |
| convert | 1 a corner | 168 / 265 / 177 | 148 / 237 / 150 | 535 | 1,411 |
| settling | 1 a corner | 184 / 298 / 219 | 146 / 233 / 153 | 532 | 988 |
| model_blocks | 1 a corner | 114 / 125 / 95 | 166 / 184 / 148 | 498 | 525 |
| supply | 1 at tt | 221 | 198 | 198 | new |
| powerup, power | 1 each at tt | 178, 128 | 157, 83 | 240 | 374 |
| transfer of `alkis_core.toml` | 1 a corner | 72 / 72 / 63 | 52 / 51 / 47 | 150 | 2,115 |
| loop, buffer_loop, dse_loop, noise, startup | 1 each a corner | 2 to 21 | | 113 | 202 with flow and logic |
| flow, logic | 1 each | 96, 21 | not sampled | | |
| planted faults, after the rows | 5 | 4 to 221 | halved_cf 489, bank_b_sample_open 217 | 714 | 288 for the check |

The sampler found 11,313 CPU-s in all, 11,225 of them in the runs above. One baseline sample at tt took 155 CPU-s before and 89 on average in this run: 65 CPU-s where the operating point converged by gmin stepping and 119 where it came from the transient fallback, each measured alone. What brought it down:

- 639 MOSFETs instead of 777, in leaner shifters and a smaller sequencer (see Level shifters below).
- The first result after reset settles, so the full-circuit benches read frames 1 and 2 in 12 us instead of frames 2 and 3 in 16 us (`doc/failures/first-result-after-reset.md`).
- reltol 3e-4 in every bench whose check against 3e-5, recorded in its header, moves no figure by more than a tenth of its limit; drift, supply, powerup, tenframes and ripple keep 1e-4.
- KLU as the linear solver in the transient benches, which cut a baseline sample from 82 to 64 CPU-s with the result within 0.2 uV (`benches/frontend.spice`).
- Nodesets on the signal path and on each shifter's latch, so that most operating points converge by gmin stepping (`doc/failures/operating-point-ss-cold.md`).
- The row `sensitivity_extracted` on the core alone (`benches/core.sp`), 150 CPU-s for its three corners against 2,115 s of wall time before.

Tried and dropped, each on baseline samples at tt: a transient operating point with the supplies ramped, which gave wrong operating points in the model's switch block run and in drift; other factors and step counts of the gmin stepping, which only moved the failures to other samples; trtol 15, 17 % less CPU but vout moved by 37 to 83 uV; trapezoidal integration, 18 % less CPU on one sample but vout moved by 15 and 44 uV against gear at the same reltol, close to a tenth of the baseline limit, so gear stays; and a Newton iteration limit of 20 and 40 a time step, which changed no iteration count, since the rejected steps are those of the truncation error. What is left: the 48 baseline runs take 36 % of the CPU, drift at reltol 1e-4 15 %, and in the run of f1880a2, 35 operating points came from the transient fallback, 32 of them in runs that hold the sequencer and the shifters (12 in the baseline, 7 in drift), at about 50 CPU-s more each.

## Using it

The project needs the `signoff` command of the machine image, besides ngspice, xschem, Magic, Yosys, KLayout's Python module and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff` runs the benches at every corner and judges each figure against the locked limits in `signoff/alkis.limits.toml` and `signoff/alkis_core.limits.toml`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

| command | what it does |
|---|---|
| `make convert` | builds the netlists and the layout and runs one conversion at typical, printing vout at 0 and 2 pF for both DSE banks (about 5 minutes) |
| `make layout` | draws the core in Magic into `build/layout/alkis_core.gds` |
| `make check` | builds everything, runs the project's own tests, then `signoff run` on every configuration in `signoff/`, side by side |
| `make crossings` | runs convert and each block's shortest bench at the crossings of the ranges and writes `doc/crossings.md` (about 25 minutes, outside CI) |
| `make powerup` | the power-up case at typical (vdd before vddl, the first phi1 edge 12 us after vdd is up), also a row of `make check` |
| `make ripple RUN=...` | Cx = 0 with a 100 mV sine on vdd at 1 kHz, 10 kHz, 100 kHz and 1 MHz at typical, and the datasheet's supply-rejection table naming RUN (outside CI, four runs side by side) |
| `make model-budget`, `make model-records` | the error budget and the model's temperature, linearity and noise records from block runs at typical and seven temperatures (`doc/model.md`, outside CI, about 12 minutes, the plots need matplotlib) |
| `make datasheet RUN=...` | writes the generated tables of `doc/datasheet.md` and of this README, and the datasheet's curves, from the whole run that `make check` left in `build/` (the curves need matplotlib) |
| `make layout-png` | writes the layout picture `doc/alkis_core_layout.png` |
| `make logic` | runs the sequencer's self-checking bench around the model and its reset test in Icarus, each on the RTL and on the gate-level netlist (about 15 s) |
| `make flow` | takes the sequencer through the kit's stock OpenROAD flow in `build/flow` and times it at the slow and fast corners (about a minute) |

`.ci/run` installs what the build uses and runs `make check`. While it runs, `alkis.cpumeter` reads the CPU time of every process in the project's folders once a second, and at the end `.ci/run` prints a table of each bench's runs with their wall and CPU time (`alkis.citime`), its own wall time, and the user and system CPU time of all it ran (bash's `times`). `signoff sim signoff/alkis.toml tenframes --corner tt` runs ten frames from rst_n, the run that covers the operating point of the full-circuit benches.

## Design

A frame is one period of the 250 kHz two-phase clock, four phases of 1 us. CD1 goes through reset, auto-zero, charge transfer and hold in T1 to T4, and CD2 through charge transfer, hold, reset and auto-zero. The source electrode steps up at T1 for CD2 and down at T3 for CD1, so the two outputs move apart while the switch errors of the pair move together. The DSE samples each detector at the end of its transfer and of its hold, with two banks of four 2 pF capacitors that take alternate frames, and forms vout - agnd = (out1,ct + out1,hold - out2,ct - out2,hold)/4.

The DSE transfers a frame's samples in T1 of the next frame. Its output switch closes in T2 and T3 only, so vout takes the new result once the transfer has settled and holds it on a 20 pF hold capacitor to agnd through T4 and T1, while the DSE is auto-zeroed and transfers the next bank. A result that repeats the one before is therefore on vout from the end of T2 of the next frame to the end of the T1 after it, and the row `vout_hold`, read on the result of frame 2, which repeats frame 1, holds vout - agnd at the ends of T2, T3, T4 and T1 within 0.1 % of full scale. After a change of the result, vout - agnd is still settling at the end of T2 of frame n + 1 and fails 0.1 % of full scale there (from a check of the documents on the whole front end with the extracted core; no bench of the project runs this case). It holds from the end of T3 of frame n + 1 to the end of T1 of frame n + 2. agnd itself is kicked by the DSE's auto-zero and transfer by a few mV just after the T4 and T1 edges, so a next stage samples vout - agnd near the end of a phase; `convert` prints the excursion in the last 0.2 us of T3, T4 and T1 (vout_late_pct_fs). The benches read vout at the end of T3 in frames 2 and 3 (7.99 and 11.99 us from the start of a run), which carry the results of frames 1 and 2, one from each bank.

Switch events at a phase boundary come in three groups. The auto-zero switches, the DSE bottom-plate switches and the DSE output switch are driven by the critical shifters, which start to fall at the clock edge with a controlled slope of about 15 ns and are off by about 13 ns at typical. Every other switch is driven by an opening and closing shifter, which opens about 22 ns and closes about 47 ns after the edge. Between the last opening gate and the first closing gate we keep at least 15 ns at every corner, so that the electrode switches of the eight-electrode channel can later open and close in between as a fourth group. Every closing gate is on by 60 ns. `convert` prints these times at the T2 to T3 edge of frame 3, with the free time as `fourth_window_ns`, and the row `group_gap` holds the least gap between groups at 3 ns or more.

After `rst_n` the sequencer holds CD1 in reset, CD2 in auto-zero on det, exc low and the DSE in auto-zero with every sampling capacitor on a ground and its output switch closed, until the first phi1 edge. The first T1 is then a valid transfer, and vout already sits at agnd when the first result arrives. Left floating, vout had to be charged by about 1 V through the hold capacitor in T2 of frame 1, which kicked agnd while bank A sampled, and the first result read 1.2 % low (`doc/failures/first-result-after-reset.md`). The row `powerup`, at tt, ramps vdd up by 5 us and vddl from 8 to 10 us and releases `rst_n` at 14 us, so that the first phi1 edge comes 12 us after vdd is up, and holds the result of frame 1 within 0.1 % of full scale of the fourth. With a shorter wait the first results fail that, because the analog grounds are still settling; at ss_cold a first edge 10 us after vdd is up fails it (from a check of the documents on the whole front end with the extracted core; no bench of the project runs this case).

### Blocks

| block | kind | ports | job |
|---|---|---|---|
| `ota_miller` | xschem | vdd vss inp inn out ibias cz | two-stage Miller op-amp, PMOS input, nulling resistor, extra Miller capacitance while cz is high |
| `ota_buffer` | xschem | vdd vss in out ibias | unity-gain buffer for REF and both grounds, stable from no load to 170 pF |
| `bias` | xschem | vdd vss iout1 .. iout6 | beta multiplier on rppd with start-up, cascoded sinks of 10, 10, 3, 10, 2.5 and 2.5 uA |
| `level_shifter` | xschem | vddl vdd vss in out outb | cross-coupled shifter with the opening and closing delays, for a pair of switches that must never both conduct |
| `level_shifter_single` | xschem | vddl vdd vss in out | the same with one output |
| `level_shifter_critical` | xschem | vddl vdd vss in out outb | cross-coupled shifter with the slow fall of the critical group |
| `level_shifter_critical_single` | xschem | vddl vdd vss in out | the same with one output |
| `cf_pair` | xschem | a1 b1 a2 b2 vss | two 16 pF feedback capacitors, eight 2 pF units each in a common-centroid 4 x 4 array inside a ring of dummies |
| `alkis_core` | xschem, drawn | see below | both detectors (ota_miller, CDS switches, cz gates) and cf_pair |
| `excitation` | SPICE | vss ref exc eh el | S_EH and S_EL |
| `dse` | SPICE | vdd vss agnd out1 out2 vout ao aof ibias (switch gates) | auto-zeroed stage with two banks, a 10 pF offset-storage capacitor, an output switch and its hold capacitor, and an op-amp whose extra Miller capacitance is off in auto-zero |
| `decoupling_agnd`, `decoupling_agcd` | SPICE | plus minus | 100 pF and 50 pF of ground decoupling in units that the kit's MIM.g allows |
| `sequencer` | SystemVerilog | phi1 phi2 rst_n (switch controls) | four-phase decode and the safe state |
| `alkis_frontend` | SPICE | vdd vddl vss vref phi1 phi2 rst_n exc det agnd vout | the whole front end |

The core brings each op-amp's output out twice (out1 and outf1, out2 and outf2), joined one level up, and each Cf top plate (cfa1, cfa2), so that `loop` can break each of the eight detector loops at the op-amp output with Tian's double injection on the extracted netlist. The DSE does the same with ao and aof. The plan had one level-shifter cell and one ground buffer. The critical group needs a driver that starts at the edge, which the opening and closing driver can't give, so it has cells of its own. The detectors got a ground of their own because the DSE's switched charge on a shared ground spoilt their settling (see `doc/failures/shared-analog-ground.md`).

### Level shifters

Each shifter is a cross-coupled latch on vdd behind one output of the sequencer. Its delays are kit resistors charging MIM capacitors, and at the slow and fast corners both move by 10 % the same way, so a plain RC delay spreads by about 1.5 to 1. We therefore end each long delay where its node crosses a threshold near one rail, which moves the other way. In the opening and closing cells a delay inverter with a resistor in each source charges 1 pF slowly in both directions, and the output inverter, with a strong NMOS, trips near 1 V. The output opens soon after that node starts to rise and closes only once it has nearly fallen. In the critical cells the latch node that rises for closing does so through 173 or 182 kohm onto 0.15 pF and falls at once, an inverter that trips near 2 V reads it, and it drives an output stage whose pull-down has 28 kohm in its source onto 0.15 pF, which makes the controlled fall.

| cell | instances | MOSFETs each | drives |
|---|---|---|---|
| `level_shifter` | 5 | 12 | CA1 and CO1 with the DSE's T2 tracking switch, CA2 and CO2 with the DSE's CFZ and CFO, SN1 and SN2, S_EH and S_EL, the bank selects |
| `level_shifter_single` | 5 | 8 | the DSE's T1, T3 and T4 tracking switches and both bank transfer switches |
| `level_shifter_critical` | 1 | 12 and 2 on vddl | the DSE output switch and its dummy |
| `level_shifter_critical_single` | 11 | 8 and 2 on vddl | fb1, fb2, the DSE auto-zero and the eight sampling switches |

The sequencer gives each shifter one control. CD1's auto-zero pair and the DSE's T2 tracking switch have the same control, and so have CD2's auto-zero pair and the DSE's auto-zero, so each of those shares one shifter. The front end holds 639 MOSFETs, against 777 before: 240 in the sequencer (its stdcells' transistors, 266 before), 224 in the shifters (336 before) and 175 in the analog blocks. The margins are small at the two outer corners. The opening delays still spread by about 2 to 1 between ss_cold and ff_hot, so at ff_hot the opening group starts only a few ns after the critical group is off (`group_gap` asks for 3 ns), while at ss_cold the window for a fourth group is the narrowest; the datasheet's timing table gives both from the run it names.

In the opening and closing cells the NMOS that pulls x down has its gate on vddl and its source on the control, so no inverter on vddl is needed. It only discharges a few fF, so the kick into the sequencer's output stays small. Its pull-ups are 0.5 um by 2 um, because at ss_cold a sequencer output with a series pull-down lifts that source (`doc/failures/level-shifter-latch-ss-cold.md`). The critical cells keep an inverter on vddl, because their x node holds 0.15 pF that must fall at the edge. The outputs of the opening and closing cells take 4 to 5 ns to switch. A second inverter made them switch in under 1 ns and left more margin, but it cost the simulator more time steps than the removed devices saved (`doc/failures/level-shifter-sharp-edges.md`).

### The drawn core

`layout/alkis_core.tcl` draws the core in Magic with the kit's own device generators, wired by explicit coordinates: CD1 on the left, cf_pair on the axis, and CD2 as the same cell mirrored about the axis, so that every net of one half has its mirror image in the other. The build (`make layout`) writes `build/layout/alkis_core.gds` and adds the EXTBlock layer that Magic leaves off rppd (`layout/extblock.py`). `signoff/alkis_core.toml` runs the kit's DRC, LVS against `build/xschem/alkis_core.lvs.spice` (the sheet's netlist without its estimated wire loads; the simulated `build/xschem/alkis_core.spice` is the same without `ota_miller`, which comes once from its own netlist, `doc/failures/ota-miller-defined-twice.md`) and the sensitivity row on the extracted netlist from `benches/core.sp`, the core alone, and `signoff/alkis.toml` simulates the same extraction in every row that instantiates the core, with the fingers of each transistor merged back into one multi-finger device by `layout/merge_fingers.py` (494 finger devices become the schematic's 44, which brings a full-circuit run back to about its schematic run time; `doc/failures/extracted-core-run-time.md`).

![layout of the core](doc/alkis_core_layout.png)

The picture is made by `make layout-png`. The core is 670.7 um x 260.7 um (174,850 um2).

In each detector the input pair is drawn as two rows of two-finger units, ABBAABBA over BAABBAAB, with dummies at both ends and an NWell of its own on `tail`. The NMOS mirror is ABA over BAB with dummies, and the PMOS mirror devices share two rows with dummies at the ends. The four CDS switches sit in a column on the side that faces the array, so `cfa` stays short. In cf_pair the rows read B B A A / A A B B / A A B B / B B A A (A for CD1): a mirror about the axis maps every A unit onto a B unit, and both centroids sit at the centre. An exact mirror image of the wiring would short a1 to a2 where the pairs cross the axis, so the two crossings are symmetric under a half turn instead, with the pairs swapping layers between them (`doc/failures/cf-pair-mirror-wiring.md`). In the extracted core (`signoff extract signoff/alkis_core.toml alkis_core`), each net of CD1 has the same capacitance to every other net as its mirror in CD2 within 0.01 fF, except cfa1 and cfa2, whose couplings to det (7.51 and 7.60 fF) and to vss (39.17 and 39.11 fF) differ by less than 0.1 fF of their 148.6 fF in all.

| core port | layer | place |
|---|---|---|
| vdd, vss | Metal3 | rails across the core, under the array |
| agnd | Metal2 | bus below the detectors, joining both detectors' agnd pins |
| det | Metal2 | on the axis at the top edge; both det switches join it under the array |
| ibias1, fb1, ca1, co1, sn1 | Metal3 | left edge |
| ibias2, fb2, ca2, co2, sn2 | Metal3 | right edge |
| out1, outf1, out2, outf2 | Metal4 | bottom edge, below each detector's output |
| cfa1, cfa2 | Metal4 | the Cf top-plate wires beside the array |

### Sequencer verification

The logic bench (`tb/sequencer_tb.sv`) drives the sequencer with the 250 kHz clocks and feeds its outputs to the real-number model with ideal parameters (`tests/cases/model_ideal.txt`). It makes five runs, at Cx of 0, 0.5, 1, 1.5 and 2 pF, each started by a reset in a different phase with the clocks running. In every run it checks the safe state from the reset to the first phi1 edge, the phase table of the Timing section in the middle and at the end of every phase, the alternation of the DSE banks, and vout against Cx times 62.5 mV/pF within 10 uV at the end of every phase from the third frame on. It also samples the switch pairs below every nanosecond.

| pair | what goes wrong if both conduct |
|---|---|
| S_EH and S_EL (eh) | REF buffer shorted to vss |
| SN1 and SN2 (sn) | the two detector inputs joined at det |
| CA and CO of each detector (az1, az2) | detector output shorted to agcd |
| CFZ and CFO of the DSE (dz) | DSE op-amp output shorted to agnd |
| DSE output switch (drive) and DSE auto-zero (dz), outside the safe state | the op-amp offset overwrites the held vout |
| tra and trb, outside auto-zero | the two banks share their charge |
| a bank's transfer switch and its sampling switches, outside auto-zero | slots 3 and 4 tie the summing node to agnd |
| a tracking switch, the select of a bank and that bank's transfer switch | a detector output is shorted onto the summing node or agnd |

The first five pairs hang on the two outputs of one level shifter, so in the logic they can only both conduct while their control is unknown, and the bench counts that as a failure. The sequencer has no az1 and az2 outputs of its own, so the bench feeds the model's az1 and az2 from trk[1] and dz, as the front end wires them. fb and az of one detector are no pair, because both on is the auto-zero. The safe state has both banks on the summing node and every sampling switch closed, which is harmless only because dz holds the summing node on agnd, hence the auto-zero exceptions.

The reset test (`tb/reset_test.sv`) starts eleven copies of the sequencer with every register unknown and asserts rst_n with the clocks stopped low, stopped in T1 and in T3, mid-phase, on clock edges, as a 2 ns pulse, after frames from unknown and twice in a row. Any output that is unknown from 5 ns after the assertion to the end of the case is counted. The gate-level runs use a copy of the kit's cell models without their `ifnone` paths, which Icarus can't read (`doc/failures/icarus-ifnone-cell-models.md`). Icarus runs no timing checks, so a release of rst_n on a phi1 edge (a recovery violation in silicon) shows here as a clean 0 or 1.

`flow/run.py` runs the stock flow with the slow and fast Liberty, then reads the routed database into a fresh OpenROAD once for each corner, with that corner's Liberty alone, the extracted parasitics and the SDC. Both clocks have a 4 us period with phi2 2 us after phi1, and a 5 % derate applies early and late. rst_n is taken to change within 500 ns after phi2 falls, which keeps its recovery and removal checks in T4. Every output must settle within 10 ns of the clock edge that moves it, which includes the paths from the clock ports through the phase decode. Routing violations are the detailed router's last count plus the antenna violations. The clock tree is built without latency balancing (`doc/failures/flow-cts-delay-buffers.md`).

### Files

| folder | contents |
|---|---|
| `xschem/` | leaf cells and the core, netlisted by xschem in the build |
| `spice/` | excitation, DSE, ground decoupling and the front end |
| `layout/` | the core's Magic script, the EXTBlock fix-up, the finger merge of its extraction and the picture's script |
| `rtl/`, `synth/` | the sequencer, its Yosys script and the writer of its transistor-level SPICE netlist |
| `tb/` | the sequencer's logic bench, its reset test and their runner |
| `flow/` | the sequencer's OpenROAD configuration, SDC, track and routing settings, and the flow script |
| `benches/` | ngspice decks, one a bench, and the fixtures that they include; `clocks.spice` is written by `edges.py` |
| `alkis/` | the figure code that turns each deck's readings into the figures the limits name |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `crossings/` | the configuration of the crossings, outside CI, and the writer of `doc/crossings.md` |
| `model/` | the error budget, the block runs that give the model its parameters, the real-number model behind the sequencer, its testbench and the record writers |
| `tests/` | tests of the figure code, the netlist writer, the budget, the model and the logic runners; `tests/faults/` holds the planted faults and `tests/cases/` the inputs that we wrote for tests |
| `doc/` | the datasheet and its curves (`plots/`), the model and budget description, the design review table, the crossings table, the layout picture and one note a design failure |
