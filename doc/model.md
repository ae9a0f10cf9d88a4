# Model and error budget

The front end is described twice outside the transistors: by a Python error budget (`model/budget.py`) and by a real-number SystemVerilog model (`model/alkis_model.sv`) that sits behind `rtl/sequencer.sv`. Both evaluate the same output expression from one parameter file, and the model's tests hold them together to 1 nV frame by frame.

## Output expression

Each detector stores its offset in auto-zero with the Cf output plate on agcd, so in charge transfer its output minus agcd depends only on the charge that reaches Cf. We write y for that difference. For an exc step ΔV since the end of auto-zero,

y = -(Cx ΔV + q_az) / (Cf (1 + K) + dq_az),  K = (1 + (Cp2 + Cx + Cin)/Cf) / A.

The step is ±(vref + vos_ref) for both detectors, because exc is switched between the REF buffer output and vss. CD2 sees the rising step in T1, so out2 falls, and CD1 sees the falling step in T3, so out1 rises. q_az is the charge that the auto-zero switches leave on the inverting input. Written as a voltage on that node it is the switch error of the Appendix of Peng and Chan, amplified by 1 + (Cp2 + Cx + Cin)/Cf, which comes to the same q_az/Cf at the output. We take the level on the switch as y itself, as the Appendix does for S4, so the signal-dependent part dq_az moves into the denominator and acts as a gain error.

At the start of hold the det switch opens and leaves q_sn on the Cf input plate, which moves the output by -q_sn / (Cf (1 + (1 + Cin/Cf)/A)). The DSE then gives

vout - agnd = dse_gain (s3 + s4 - s1 - s2)/4 + dse_offset,

where s1 and s2 are out2 - agnd at the ends of T1 and T2 and s3 and s4 are out1 - agnd at the ends of T3 and T4. The ground offsets shift every sample by vos_agcd - vos_agnd and cancel in the sum. Note that the finite-gain term lowers the output. Eq. 14 of Peng and Chan has the opposite sign, so its Table III lists the detector gain error as a positive share.

The sensitivity is the fitted slope over 0, 0.5, 1, 1.5 and 2 pF, scaled by c16/16 pF like the transistor benches, so a Cf that is off from the lone 16 pF cap_cmim still shows.

## Parameter file

One `name value` pair a line in SI units, `#` starts a comment. Every name below must be present exactly once, and a value that is not a number fails the budget and the model alike. `noise_v` is needed only for runs with noise.

| name | meaning |
|---|---|
| corner | corner name |
| temp_c, vdd | temperature in C, analog supply in V |
| vref | bench reference, 1.0 V |
| vos_ref | REF buffer output minus vref, V |
| vos_agnd, vos_agcd | DSE ground and detectors' ground minus vref, V |
| a_det1, a_det2, a_dse | DC gain of the op-amps near out = 1 V |
| cf1, cf2, cin1, cin2 | feedback capacitors and the rest of each inverting-input node, as extracted, F |
| cp2 | stray on det, F |
| c16 | the lone 16 pF cap_cmim at this corner, F |
| dse_gain, dse_offset | DSE gain per volt of the quarter-sum, and vout - agnd with all samples at VQ |
| q_az1, q_az2, dq_az1, dq_az2 | auto-zero switch charge on the inverting input at VQ, C, and its change per volt of level, C/V |
| q_sn1, q_sn2 | det switch charge on the Cf input plate at the start of hold, C |
| noise_v | rms noise of one charge transfer at a detector output, common to its transfer and hold samples, V |

The design's files come from the block runs of `model/blocks.py`, which the model's benches in `signoff/alkis.toml` make at every corner and `make model-records` makes at typical and seven temperatures (`model/records.toml`). Each block run is an ngspice deck on signoff's models and cells of the corner, so the core is its extraction. The runs go side by side, one ngspice thread each, and the `model` bench runs the whole front end at 0 and 2 pF beside them:

| parameters | block run |
|---|---|
| vos_ref, vos_agnd, vos_agcd | the three buffers on the bias cell and their decoupling, operating point |
| a_det1, a_det2, a_dse | each op-amp at unity gain on its own bias output, a series source in the loop, gain at 1 Hz |
| cf1, cf2, cin1, cin2, cp2, c16 | AC at 10 kHz on the extracted core: the charge from each Cf output plate into det, the whole input node, det alone, and eight cap_cmim units of the Cf geometry |
| q_az1, q_az2, dq_az1, dq_az2, q_sn1, q_sn2 | the extracted core with its shifters and the sequencer on the electrodes at Cx = 0 for 21 us, agcd at vref in frame 3 and 125 mV above it in frame 5; the output steps at the ends of auto-zero and transfer times -Cf |
| dse_gain, dse_offset | the DSE with its shifters, the sequencer and the AGND buffer, out1 and out2 from sources at agnd and then 125 mV apart, each from rst_n, read in frames 1 and 2 as the full-circuit benches read vout |
| noise_v | the `noise` bench's .noise runs of a detector in charge transfer and auto-zero |

The block run moves the level on the auto-zero switch with the ground, since in ALKIS the switch opens at VQ before the output moves. Applied to y, as above, dq_az therefore overstates the signal-dependent part rather than leaving it out. The files in `tests/cases/params_dev_*.txt` were made by hand for the tests, and their figures are not design figures.

## Budget

`python3 -m model.budget PARAMS` prints, for each term, the sensitivity error and the baseline that the term gives alone (every other parameter ideal), against its share of the plan's budget, then the sum and the whole expression. The share of Cf against the normaliser is the 0.6 % that the plan left unallocated. Settling and the auto-zero residue have shares but no parameters yet, so they are listed as not modelled.

The sizing lines give:
- the least detector gain that keeps the sensitivity within 2 % with the other terms as given, and the gain for the 0.3 % share alone;
- the 3 sigma of (Cf1 - Cf2)/Cf that the 0.5 mV baseline allows, alone and beside the plan's other random terms with the 1.29 factor for 16 samples;
- the range of q_az1 - q_az2 that keeps the baseline within 0.5 mV at 3.0 and 3.6 V.

Without parameter files at 3.0 and 3.6 V (`--at 3.0=FILE --at 3.6=FILE`) the switch charges are scaled by the gate overdrive vdd - vref - 0.83 V. The 0.83 V is the threshold of a 2 um x 0.45 um sg13_hv_nmos with its source at 1 V and body on vss at tt, 27 C, by linear extrapolation of a DC sweep.

The functions `figures`, `output`, `phase_samples`, `terms`, `gain_needed`, `cf_match_needed` and `injection_allowed` take the parameters as a dict from `read_parameters`, so a datasheet writer can call them directly.

## Model

| port | direction | meaning |
|---|---|---|
| fb1 fb2 az1 az2 sn eh dz trk[3:0] sel tra trb smpa[3:0] smpb[3:0] | input logic | the sequencer's outputs, unchanged |
| cx | input real | capacitance under test, F |
| vout | output real | vout - agnd, V |

Real ports work in Icarus 13 with `-g2012`. The model reads its parameters from `+params=FILE` and fails at time 0 on a missing, repeated or garbled name. `+noise` adds gaussian noise of noise_v rms to each detector output at the start of each charge transfer, kept through its hold, so that the transfer and hold samples carry the same draw (`$dist_normal` with `+seed=N`, 1 by default).

Each detector follows its own controls. fb and az high is auto-zero, fb alone is reset, fb low with det on the detector is charge transfer, and otherwise it holds. The model acts 1 ns after a control changes, because the zero-delay sequencer can reach a state over several delta cycles, and it takes exc from before the edge, since the critical switches open ahead of the excitation switches. A DSE slot tracks its detector while its trk and smp bits are high in the bank that sel picks, and keeps the value when smp falls. While dz is low, the bank whose tr is high and whose smp bits are low is on the summing node, and vout takes the result while sn is high.

`model/model_tb.sv` runs the sequencer and the model with the benches' clock (phi1 high for 1 us, phi2 2 us later, 4 us a frame) and takes Cx from `+cx=F +frames=N` or from `+schedule=FILE`, one Cx a frame. The line of frame n is written at the end of T3 of frame n + 1, when vout carries frame n.

| column | meaning |
|---|---|
| frame | the frame whose samples vout carries |
| cx | its Cx, F |
| vout | vout - agnd at the end of T3 of the next frame, V |
| t1 .. t4 | the four samples of that result, out - agnd, V |
| bank | a or b |

A record ends with `# end`, and `model/measure.py` refuses one without it. It also refuses a record whose T1 and T2 samples do not lie below its T3 and T4 samples at 0.2 pF or more, which is how a swapped phase shows.

## Records

| target | record |
|---|---|
| `make model-budget` | the budget of the block runs at tt, 27 C |
| `make model-records` | temperature sweep, linearity and noise at tt into `model/records/tt/`, and the budget beside them |

The temperature sweep runs the model at every 1 C from -40 to 105 C at Cx = 0 and 1 pF, with each parameter interpolated linearly between the files of the nearest temperatures. It refuses a temperature outside the files and files of mixed corners. It gives the baseline drift in fF at 62.5 mV/pF and the output's temperature coefficient at 1 pF from 25 to 100 C, which Peng and Chan give as 0.045 mV/C (section IV, Table V). The linearity record takes 0 to 2 pF in 10 fF steps through both banks, and the noise record takes 10,000 frames at 1 pF with seed 1 and gives the spread of single frames and of 25-frame averages. Each record folder holds a CSV, a summary with the command, a PNG and `run.log` with the exit status.

The committed records in `model/records/tt/` were made on 2026-12-23 with the block runs of commit a2bf70e, whose switch-charge run still used two transients; the single transient that replaced it gave the same charges at tt to every printed digit. The 10,000-frame CSV is not committed, only its summary and plot. The plots need matplotlib, which the machine image does not have, so the records were made with a Python that has it from pip (`make model-records PYTHON=...`). CI does not make them.
