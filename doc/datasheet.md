# ALKIS capacitance front end

ALKIS reads the capacitance Cx between a source and a detecting electrode of an electrical capacitance tomography sensor, each electrode carrying 150 pF of cable and electrode stray. It gives vout - agnd = Cx x 62.5 mV/pF for Cx of 0 to 2 pF (125 mV at full scale), with a baseline at Cx = 0 below 0.4 mV at every corner and mismatch draw, untrimmed. It is built on IHP SG13G2 with sg13_hv devices on a 3.0 to 3.6 V analog supply, a 1.2 V sequencer on sg13g2_stdcell, and works from -40 to 105 C.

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
| rst_n | input | vddl logic | asynchronous reset, low active |
| exc | output | 0 or 1 V | source electrode, drives 150 pF |
| det | input | virtual ground at 1 V | detecting electrode |
| agnd | output | 1 V | analog ground and the reference of vout, 100 pF on chip |
| vout | output | agnd + Cx x 62.5 mV/pF | held result, for a load of up to 10 pF |

## Timing

A frame is one 4 us period of the clock with four 1 us phases. phi1 is high in T1 and phi2 in T3.

| phase | CD1 | CD2 | det on | exc | DSE |
|---|---|---|---|---|---|
| T1 | reset | charge transfer (rising step) | CD2 | 1 V | samples out2, transfers the other bank |
| T2 | auto-zero | hold | CD1 | 1 V | samples out2, output switch closed |
| T3 | charge transfer (falling step) | reset | CD1 | 0 V | samples out1, output switch closed |
| T4 | hold | auto-zero | CD2 | 0 V | samples out1, auto-zero |

Frame n is sampled into one of two banks of DSE capacitors, the banks taking alternate frames. It is transferred in T1 of frame n + 1 and reaches vout through the output switch in T2 and T3 of frame n + 1. vout then holds it on a 20 pF capacitor through T4 of frame n + 1 and T1 of frame n + 2, while the DSE is auto-zeroed and transfers the next bank. vout carries the result of frame n from the end of T2 of frame n + 1 to the end of T1 of frame n + 2. agnd is kicked by a few mV in the first few hundred ns after the T4 and T1 edges, so a next stage should read vout - agnd in the last 0.2 us of a phase, where it moves by less than 0.1 % of full scale.

After rst_n the sequencer holds CD1 in reset, CD2 in auto-zero on det, exc low and the DSE in auto-zero, so the first T1 is a valid transfer. The first valid result is that of frame 1, on vout in frame 2. The benches read frames 2 and 3.

Switch events at a phase edge come in three groups, timed from the edge at the switch gates. The auto-zero switches, the DSE bottom-plate switches and the DSE output switch start to open at the edge with a fall of about 13 ns. Every other switch opens about 25 ns after the edge, and switches close about 43 ns after it. The gap between groups is at least 3 ns at every corner (`group_gap` below).

## Electrical characteristics

Each row is held at the three corners of the specification (tt at 3.3 V and 27 C, ss_cold at 3.0 V and -40 C with the passives on their slow side, ff_hot at 3.6 V and 105 C with the passives on their fast side) unless the where column names fewer. The figure is the worst over the corners, or the range where a row holds a window. A row on the extracted core simulates signoff's extraction of the drawn core (capacitance only, each transistor's fingers merged back into one device), with every other block as its schematic with estimated wire loads. Baseline figures are mean minus and plus 3 sigma of 16 fixed-seed mismatch samples, untrimmed. The noise row is an estimate from `.noise`, because ngspice has no periodic noise analysis.

<!-- results begin -->
<!-- results end -->

The sequencer rows come from its own benches: the logic bench runs the RTL and the gate-level netlist behind the real-number model with ideal parameters, the reset test starts eleven copies from unknown registers, and the flow routes the sequencer with the kit's stock OpenROAD flow and times it with a 5 % derate at the slow and fast corners, one corner at a time.

## Error budget

The budget evaluates the output expression of section III of the Peng and Chan paper for ALKIS as built, term by term, with every other parameter ideal (`model/budget.py`, `doc/model.md`). Its parameters come from block simulations at the corner, so each term below stands beside the simulated figure that sets it. The model (`model/alkis_model.sv`) carries the same terms frame by frame, and its sensitivity is compared with the transistors' at every corner in the row `model_agreement`.

<!-- budget begin -->
<!-- budget end -->

## Area

<!-- area begin -->
<!-- area end -->

## Curves

Transfer of the extracted core at the three corners, and its deviation from the fitted line, from the `transfer` bench of the same run (`make datasheet`):

![transfer](plots/transfer.png)

Baseline at Cx = 0 over 16 mismatch samples at each corner, both DSE banks, from the `baseline` bench of the same run (`make datasheet`):

![baseline](plots/baseline.png)

Output against temperature from -40 to 105 C in 1 C steps at Cx = 0 and 1 pF, from the model with parameters from block runs at typical and seven temperatures (`make model-records`). The baseline moves by 0.16 fF over the range, and the output at 1 pF by -0.56 uV/C from 25 to 100 C, where the Peng and Chan paper gives 0.045 mV/C (section IV, Table V).

![temperature](../model/records/tt/temperature/temperature.png)

The model's deviation from a line over 0 to 2 pF in 10 fF steps (`make model-records`), 0.00017 % of full scale at its largest:

![linearity](../model/records/tt/linearity/linearity.png)

Layout of the drawn core, 670.7 um x 260.7 um, CD1 on the left, cf_pair on the axis and CD2 mirrored on the right (`make layout-png`):

![layout](alkis_core_layout.png)
