# ALKIS capacitance front end

ALKIS reads the capacitance Cx between a source and a detecting electrode of an electrical capacitance tomography sensor, each electrode carrying 150 pF of cable and electrode stray. It gives vout - agnd = Cx x 62.5 mV/pF x 16 pF / Cf for Cx of 0 to 2 pF, where Cf is a cap_cmim and follows the die's MIM capacitance (125 mV at full scale with Cf at 16 pF). The rows `function` and `sensitivity` are normalised to the corner's cap_cmim value. The front end has a baseline at Cx = 0 within 0.16 mV at every corner, untrimmed, as mean plus and minus 3 sigma of 16 mismatch samples. It is built on IHP SG13G2 with sg13_hv devices on a 3.0 to 3.6 V analog supply, a 1.2 V sequencer on sg13g2_stdcell, and works from -40 to 105 C.

The technique is correlated double sampling in a pseudo-differential pair of switched-capacitor detectors, after "Analysis of Nonideal Effects on a Tomography-Based Switched-Capacitor Transducer" (Peng and Chan), sections II and III. The source electrode steps between a 1 V reference buffer and ground. One detector sees the rising step and the other the falling one, so their outputs move apart while their offsets and switch errors move together. Each detector stores its op-amp offset in an auto-zero phase, transfers Cx x 1 V onto a 16 pF feedback capacitor, and holds the result. A switched-capacitor stage (DSE), itself auto-zeroed, samples both detectors at the end of each transfer and hold and forms

vout - agnd = ((out1,ct - agnd) + (out1,hold - agnd) - (out2,ct - agnd) - (out2,hold - agnd)) / 4.

```
 vref ─► AGND buffer ─► agcd (detectors' ground) ─────┬────────────┐
 vref ─► AGND buffer ─► agnd (DSE ground, output reference) ─────────────────┐
 vref ─► REF buffer ─► S_EH ─┐                         │            │        │
                vss ─► S_EL ─┴─► exc ══ Cp1 150 pF     ▼            ▼        ▼
                                 ║ Cx 0..2 pF      ┌─► SN1 ─► CD1 ─► out1 ─► DSE ─► vout
                                det ══ Cp2 150 pF ─┤                         ▲
                                                   └─► SN2 ─► CD2 ─► out2 ───┘
 phi1, phi2, rst_n (1.2 V) ─► sequencer ─► level shifters (1.2 V to vdd) ─► switch gates
 bias (beta multiplier on rppd, with start-up) ─► CD1, CD2, DSE and the three buffers
```

## Pins

| pin | direction | level | function |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | analog supply, sg13_hv devices |
| vddl | supply | 1.08 to 1.32 V | sequencer supply |
| vss | supply | 0 V | ground of both supplies |
| vref | input | 1.0 V | reference for the excitation step and both analog grounds, high impedance |
| phi1, phi2 | input | vddl logic | two-phase non-overlapping clock, 250 kHz |
| rst_n | input | vddl logic | asynchronous reset, low active; the wait after power-up is in Timing |
| exc | output | 0 or 1 V | source electrode, drives 150 pF |
| det | input | virtual ground at 1 V | detecting electrode |
| agnd | output | 1 V | analog ground and the reference of vout, 100 pF on chip |
| vout | output | agnd + Cx x 62.5 mV/pF x 16 pF / Cf, where Cf follows the die's cap_cmim value | held result, for a load of up to 10 pF |

At Cx = 2 pF, vout - agnd read 124.3 mV at tt, 113.1 mV at ss_cold and 138.1 mV at ff_hot, where a lone 16 pF cap_cmim read 16.03, 17.63 and 14.44 pF (`convert`, bank A, on the extracted core, in the clean-clone `.ci/run` of commit 09a961b). A next stage that scales vout by 62.5 mV/pF alone reads 9.6 % low at ss_cold and 10.5 % high at ff_hot.

## Timing

A frame is one 4 us period of the clock with four 1 us phases. phi1 is high in T1 and phi2 in T3.

| phase | CD1 | CD2 | det on | exc | DSE |
|---|---|---|---|---|---|
| T1 | reset | charge transfer (rising step) | CD2 | 1 V | samples out2, transfers the other bank |
| T2 | auto-zero | hold | CD1 | 1 V | samples out2, output switch closed |
| T3 | charge transfer (falling step) | reset | CD1 | 0 V | samples out1, output switch closed |
| T4 | hold | auto-zero | CD2 | 0 V | samples out1, auto-zero |

Frame n is sampled into one of two banks of DSE capacitors, the banks taking alternate frames. It is transferred in T1 of frame n + 1 and reaches vout through the output switch in T2 and T3 of frame n + 1. vout then holds it on a 20 pF capacitor through T4 of frame n + 1 and T1 of frame n + 2, while the DSE is auto-zeroed and transfers the next bank. A result that repeats the one before is on vout from the end of T2 of frame n + 1 to the end of T1 of frame n + 2; the row `vout_hold` is read on such a result. After a change of the result, vout - agnd is still settling at the end of T2 of frame n + 1 and fails 0.1 % of full scale there (from a check of the documents on the whole front end with the extracted core; no bench of the project runs this case). It holds from the end of T3 of frame n + 1 to the end of T1 of frame n + 2. agnd is kicked by a few mV in the first few hundred ns after the T4 and T1 edges, so a next stage should read vout - agnd in the last 0.2 us of a phase. In the `convert` bench of the run below, vout - agnd at 2 pF moved by at most 0.042 % of full scale in the last 0.2 us of T3, T4 and T1 (ss_cold), and by up to 4.2 % in the few hundred ns after those edges (ff_hot), all on the extracted core.

After rst_n the sequencer holds CD1 in reset, CD2 in auto-zero on det, exc low and the DSE in auto-zero with its output switch closed, so the first T1 is a valid transfer and vout starts from agnd. The result of frame 1, the frame that begins at the first phi1 edge, holds within 0.1 % of full scale of the settled result when the first phi1 edge after rst_n comes at least 12 us after vdd is up, as in the `powerup` run at tt (vdd up at 5 us, vddl at 10 us, rst_n released at 14 us, first phi1 edge at 17 us). With a shorter wait the first results fail that, because the analog grounds are still settling. At ss_cold a first edge 10 us after vdd is up fails it (from a check of the documents on the whole front end with the extracted core; no bench of the project runs this case). The benches read the results of frames 1 and 2, one from each bank, on vout at the end of T3 of frames 2 and 3.

Switch events at a phase edge come in three groups, timed from the edge at the switch gates. The auto-zero switches, the DSE bottom-plate switches and the DSE output switch start to open first with a slow fall, every other switch opens next, and the switches that close come last. Between the last opening gate and the first closing gate at least 15 ns stay free for the electrode switches of a later eight-electrode channel, and every closing gate is on by 60 ns. Times are from the T2 to T3 edge of frame 3:

<!-- timing begin -->
<!-- written by python3 -m alkis.datasheet; do not edit -->
`convert` at each corner in the clean-clone `.ci/run` of commit 09a961b, started 2026-12-25 01:33 UTC, green in 1775 s, on the extracted core.

| corner | critical group starts (ns) | critical group off (ns) | opening group starts (ns) | opening group off (ns) | closing group starts (ns) | closing group on (ns) | least gap (ns) | free for a fourth group (ns) |
|---|---|---|---|---|---|---|---|---|
| tt | 5.67 | 13.59 | 21.99 | 26.66 | 47.21 | 52.97 | 8.40 | 20.55 |
| ss_cold | 7.83 | 16.38 | 32.12 | 37.16 | 53.74 | 59.12 | 15.74 | 16.58 |
| ff_hot | 4.77 | 12.08 | 15.61 | 20.30 | 41.54 | 48.22 | 3.53 | 21.24 |
<!-- timing end -->

The row `group_gap` holds the least gap at 3 ns or more.

## Electrical characteristics

Each row is held at the three corners of the specification (tt at 3.3 V and 27 C, ss_cold at 3.0 V and -40 C with the passives on their slow side, ff_hot at 3.6 V and 105 C with the passives on their fast side) unless the figure column names fewer. That column gives the figure at each corner, and for the baseline the window of mean minus and plus 3 sigma. A row on the extracted core simulates signoff's extraction of the drawn core (capacitance only, each transistor's fingers merged back into one device), with every other block as its schematic with estimated wire loads. Baseline figures are mean minus and plus 3 sigma of 16 fixed-seed mismatch samples, untrimmed. The noise row is an estimate from `.noise`, because ngspice has no periodic noise analysis.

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

The sequencer rows come from its own benches: the logic bench runs the RTL and the gate-level netlist behind the real-number model with ideal parameters, the reset test starts eleven copies from unknown registers, and the flow routes the sequencer with the kit's stock OpenROAD flow and times it with a 5 % derate at the slow and fast corners, one corner at a time.

## Supply rejection

The result at Cx = 0 with a 100 mV sine on vdd, at typical, against the same run without it. The sine starts at 0, 90, 180 and 270 degrees, and the table gives the largest change of the two banks' results, per volt of ripple amplitude. `make ripple RUN=...` writes it, outside CI.

At 1 and 10 kHz the change is no larger than the spread of 20 to 40 uV that runs differing only in their numerics show at the simulator's tolerance, so it bounds the response there and does not measure it. At 100 kHz and 1 MHz the result moves by about 0.9 mV for 0.1 V of ripple: the switches inject a charge that follows vdd at each edge, and the summing-node dummies cancel its change with vdd only where vdd is the same at every edge of a frame. A supply for this front end should keep its ripple above a few kHz below about 5 mV, which moves the result by less than a tenth of the baseline limit.

<!-- ripple begin -->
<!-- written by python3 -m alkis.datasheet; do not edit -->
From make ripple at tt on commit 0c4f4a6, one thread a run, reltol 1e-4.

| ripple on vdd | change of the result (mV per V of ripple) |
|---|---|
| 1 kHz | 0.351 |
| 10 kHz | 0.647 |
| 100 kHz | 8.97 |
| 1 MHz | 9.98 |
<!-- ripple end -->

## Error budget

The budget evaluates the output expression of section III of the Peng and Chan paper for ALKIS as built, term by term, with every other parameter ideal (`model/budget.py`, `doc/model.md`). Its parameters come from block simulations at the corner, so each term below stands beside the simulated figure that sets it. The model (`model/alkis_model.sv`) carries the same terms frame by frame, and its sensitivity is compared with the transistors' at every corner in the row `model_agreement`.

<!-- budget begin -->
<!-- written by python3 -m alkis.datasheet; do not edit -->
Block runs of the `model` bench at tt in the clean-clone `.ci/run` of commit 09a961b, started 2026-12-25 01:33 UTC, green in 1775 s.

| term | from the block runs | sensitivity error (%) | allowed (%) | baseline (mV) | allowed (mV) |
|---|---|---|---|---|---|
| detector gain, (1 + (Cp2+Cx+Cin)/Cf)/A | a_det1 11,905, a_det2 11,905, cin1 0.0872 pF, cin2 0.0871 pF, cp2 150.3230 pF | -0.088 | 0.3 | +0.0000 |  |
| REF buffer offset | vos_ref +0.0991 mV | +0.010 | 0.5 | +0.0000 |  |
| ground offsets agnd, agcd | vos_agnd +0.1168 mV, vos_agcd +0.1168 mV | +0.000 | 0 | +0.0000 | 0 |
| Cf1 against Cf2 | cf1 16.0756 pF, cf2 16.0756 pF, c16 16.0337 pF | +0.000 | 0.1 | +0.0000 |  |
| Cf against the 16 pF normaliser | cf1 16.0756 pF, cf2 16.0756 pF, c16 16.0337 pF | -0.260 | 0.6 | +0.0000 |  |
| DSE gain | dse_gain 1.00034 | +0.034 | 0.2 | +0.0000 |  |
| DSE offset | dse_offset +0.0207 mV | +0.000 |  | +0.0207 | 0.05 |
| auto-zero switch charge, static | q_az1 -30.579 fC, q_az2 -30.563 fC | +0.000 |  | +0.0005 | 0.05 |
| auto-zero switch charge, signal | dq_az1 +2.341 fC/V, dq_az2 +2.083 fC/V | -0.014 | 0.1 | +0.0000 |  |
| det switch charge at hold | q_sn1 -48.741 fC, q_sn2 -48.693 fC | +0.000 |  | +0.0008 | 0.03 |
| all terms together | | -0.318 | 2 | +0.0219 | 0.5 |

The whole expression against the transistors, in the same run:

| corner | transistors, transfer (%) | model from block runs (%) | model against transistors, two-point (%) |
|---|---|---|---|
| tt | -0.407 | -0.318 | +0.087 |
| ss_cold | -0.354 | -0.265 | +0.087 |
| ff_hot | -0.396 | -0.353 | +0.041 |

Sizing from the same parameters, with the ss_cold (3.0 V) and ff_hot (3.6 V) block runs for the injection allowance:

```
  detector gain for the sensitivity row (2 %): 580.2 (55.3 dB), design 1.19e+04 (81.5 dB)
  detector gain for its own 0.3 % share: 3498 (70.9 dB)
  Cf match for the baseline row (0.5 mV, mean + 3 sigma): 3 sigma of (Cf1-Cf2)/Cf up to 28 % alone, 16 % beside the other random terms (design -0.000 %)
  baseline per % of Cf mismatch: -17.072 uV
  q_az1 - q_az2 allowed at 3 V: -19.04 to +16.31 fC, design +0.000 fC (from its own parameter file)
  q_az1 - q_az2 allowed at 3.6 V: -11.55 to +17.44 fC, design +0.015 fC (from its own parameter file)
```
<!-- budget end -->

## Area

<!-- area begin -->
<!-- written by python3 -m alkis.datasheet; do not edit -->
| block | instances | um2 each | um2 in all | how |
|---|---|---|---|---|
| alkis_core (both detectors and cf_pair) | 1 | 174,851 | 174,851 | drawn, bounding box of the layout |
| dse | 1 | 47,975 | 47,975 | device sum |
| ota_buffer (REF, agnd, agcd) | 3 | 18,377 | 55,130 | device sum |
| decoupling_agnd | 1 | 68,980 | 68,980 | device sum |
| decoupling_agcd | 1 | 34,553 | 34,553 | device sum |
| level_shifter | 5 | 1,654 | 8,269 | device sum |
| level_shifter_single | 5 | 839 | 4,195 | device sum |
| level_shifter_critical | 1 | 951 | 951 | device sum |
| level_shifter_critical_single | 11 | 501 | 5,506 | device sum |
| bias | 1 | 2,237 | 2,237 | device sum |
| excitation | 1 | 107 | 107 | device sum |
| sequencer | 1 | 383 | 383 | standard-cell area from Liberty |
| front end | | | 403,137 | drawn core plus the device sums |

The drawn core is 4.1 times the sum of its own devices (42,955 um2), so the blocks that are not drawn yet will grow by a similar factor.
<!-- area end -->

## Curves

Transfer of the extracted core at the three corners, and its deviation from the fitted line, from the `transfer` bench of the same run (`make datasheet`):

![transfer](plots/transfer.png)

Baseline at Cx = 0 over 16 mismatch samples at each corner, both DSE banks, from the `baseline` bench of the same run (`make datasheet`):

![baseline](plots/baseline.png)

Output against temperature from -40 to 105 C in 1 C steps at Cx = 0 and 1 pF, from the model with parameters from block runs at typical and seven temperatures (`make model-records`, run on 2026-12-23 from 16:16 to 16:27 UTC with the block runs of commit a2bf70e). The baseline moves by 0.16 fF over the range, and the output at 1 pF by -0.56 uV/C from 25 to 100 C, where the Peng and Chan paper gives 0.045 mV/C (section IV, Table V).

![temperature](../model/records/tt/temperature/temperature.png)

The model's deviation from a line over 0 to 2 pF in 10 fF steps (the same `make model-records`), 0.00017 % of full scale at its largest. The transistors' five points above deviate by up to 0.0058 % of full scale, about 7 uV, scattered without a bow.

![linearity](../model/records/tt/linearity/linearity.png)

10,000 frames of the model at 1 pF with the noise of the `noise` bench's .noise runs (0.73 mV rms a transfer at each detector output), seed 1 (the same `make model-records`): single frames spread by 8.2 fF rms and 25-frame averages, a 5 kHz output rate, by 1.71 fF rms. The model leaves out the DSE's own noise, which the `noise` row includes.

![noise](../model/records/tt/noise/noise.png)

Layout of the drawn core, 670.7 um x 260.7 um, CD1 on the left, cf_pair on the axis and CD2 mirrored on the right (`make layout-png`):

![layout](alkis_core_layout.png)
