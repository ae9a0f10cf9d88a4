# ALKIS

ALKIS is a capacitance front end for the electrode interface chip of an electrical capacitance tomography system, drawn at transistor level on IHP SG13G2. It measures Cx of 0 to 2 pF between a source and a detecting electrode that each carry 150 pF of cable and electrode stray, and gives 62.5 mV/pF (125 mV at full scale) at a single-ended output referred to its analog ground. The technique is correlated double sampling in a pseudo-differential pair of switched-capacitor detectors, after "Analysis of Nonideal Effects on a Tomography-Based Switched-Capacitor Transducer" (Peng and Chan), sections II and III. Its baseline at Cx = 0 is below 0.1 mV at typical, where the discrete switched-capacitor readers that the same paper reviews in its introduction leave tens of millivolts.

```
 vref ─► AGND buffer ─► agcd (detectors' ground) ─────┬────────────┐
 vref ─► AGND buffer ─► agnd (DSE ground, output reference) ─────────────────┐
 vref ─► REF buffer ─► S_EH ─┐                         │            │        │
                vss ─► S_EL ─┴─► exc ══ Cp1 150 pF     ▼            ▼        ▼
                                 ║ Cx 0..2 pF      ┌─► SN1 ─► CD1 ─► out1 ─► DSE ─► vout
                                det ══ Cp2 150 pF ─┤                         ▲
                                                   └─► SN2 ─► CD2 ─► out2 ───┘
 phi1, phi2, rst_n (1.2 V) ─► sequencer (sg13g2_stdcell) ─► 23 level shifters (1.2 V to vdd) ─► switch gates
 bias (beta multiplier on rppd, with start-up) ─► CD1, CD2, DSE, REF and both AGND buffers
```

## Results

Every figure below comes from the schematic (xschem leaves and hand-written SPICE above them), simulated with the benches of `signoff/alkis.toml`. Nothing comes from the model or an extracted layout yet, because neither is built. No `signoff run` of the present netlist has finished: some full-circuit transients stop with 'timestep too small' at a clock edge, and that item stands open in `signoff/pending` as timestep_stops. The figures come from two runs, named in each table.

Run A: `.ci/run` on a clean clone, started 2026-12-23 05:12 UTC, with the present netlist and options. It was ended when transfer stopped at ss_cold, so it gave only these rows.

| row | limit | figure | corner |
|---|---|---|---|
| function (span at 2 pF, worse bank, normalised by the lone 16 pF) | 118.75 to 131.25 mV | 124.97 / 124.93 / 124.99 mV | tt / ss_cold / ff_hot |
| vout - agnd at Cx = 0, one transient each | | -0.064 / +0.071 / -0.227 mV | tt / ss_cold / ff_hot |
| baseline, 14 of 16 mismatch samples (the run ended before the rest) | within +-0.5 mV | -0.031 to -0.101 mV | tt |
| sensitivity | within +-2 % | -0.009 % | ff_hot (tt and ss_cold not finished) |
| linearity | 0.2 % of full scale | 0.0005 % | ff_hot |

Run B: the whole `signoff run signoff/alkis.toml`, ended 2026-12-23 02:26 UTC, on the netlist before two later changes (5 ns clock edges in the benches instead of 2 ns, the frame toggle taken from the half toggle) and without trtol 1. It ended in SIGNOFF FAIL because 5 of the 48 baseline runs stopped at ss_cold. The block benches (loops, start-up, noise) and the blocks that they simulate have not changed since.

| row | limit | worst figure | corner |
|---|---|---|---|
| function_tt | 118.75 to 131.25 mV | 125.60 mV | tt |
| function | 118.75 to 131.25 mV | 125.58 to 125.63 mV | all three |
| sensitivity | within +-2 % | 0.505 % | ff_hot |
| linearity | 0.2 % of full scale | 0.0020 % | tt |
| baseline | within +-0.5 mV, 3 sigma of 16 | tt and ff_hot ran; 5 ss_cold samples stopped | |
| drift | 3 fF | 0.119 fF | tt |
| drift_mismatch (the project's row, 4 seeds) | 3 fF | 0.163 fF | tt |
| settling | 0.1 % | 0.0255 % | tt |
| detector_pm | 55 degrees | 94.7 degrees | ss_cold |
| ref_buffer_pm | 55 degrees | 74.1 degrees | ff_hot |
| agnd_buffer_pm | 55 degrees | 70.8 degrees | ff_hot |
| dse_pm | 55 degrees | 96.0 degrees | ff_hot |
| startup | 0.95 to 1.05 | 1.000 | all three |
| power | 8 mW | 5.65 mW | tt |
| noise (stretch) | 2 fF rms | 1.38 to 1.95 fF rms | all three |
| fault no_startup | caught by startup | caught at tt and ss_cold | |
| fault bank_b_sample_open | caught by function_tt | 94.2 mV | tt |

The noise figure is an estimate from `.noise`, folded by the sampling and averaged over 25 frames, because ngspice has no periodic noise analysis.

## Using it

The project needs the `signoff` command of the machine image, besides ngspice, xschem, Yosys and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff` runs the benches at every corner and judges each figure against the locked limits in `signoff/alkis.limits.toml`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

| command | what it does |
|---|---|
| `make convert` | builds the netlists and runs one conversion at typical, printing vout at 0 and 2 pF for both DSE banks (about 10 minutes) |
| `make check` | builds everything, runs the project's own tests, then `signoff run` on every configuration in `signoff/` |

`.ci/run` installs what the build uses and runs `make check`. `make powerup` runs the power-up case at typical (vdd before vddl and a late reset).

## Design

A frame is one period of the 250 kHz two-phase clock, four phases of 1 us. CD1 goes through reset, auto-zero, charge transfer and hold in T1 to T4, and CD2 through charge transfer, hold, reset and auto-zero. The source electrode steps up at T1 for CD2 and down at T3 for CD1, so the two outputs move apart while the switch errors of the pair move together. The DSE samples each detector at the end of its transfer and of its hold, with two banks of four 2 pF capacitors that take alternate frames, and forms vout - agnd = (out1,ct + out1,hold - out2,ct - out2,hold)/4. A frame's result is on vout from the middle of T1 of the next frame to the end of T3, and the benches read it at the end of T3 in frames 3 and 4, one result from each bank.

Switch events at a phase boundary come in three groups. The auto-zero switches and the DSE bottom-plate switches are driven by `level_shifter_critical`, which starts to fall at the clock edge with a slope of about 13 ns and is off by 11 ns at typical. Every other switch is driven by `level_shifter`, which opens about 25 ns and closes about 43 ns after the edge. `convert` prints these times at the T2 to T3 edge of frame 3.

After `rst_n` the sequencer holds CD1 in reset, CD2 in auto-zero on det, exc low and the DSE in auto-zero with every sampling capacitor on a ground, until the first phi1 edge, so the first T1 is a valid transfer.

### Blocks

| block | kind | ports | job |
|---|---|---|---|
| `ota_miller` | xschem | vdd vss inp inn out ibias cz | two-stage Miller op-amp, PMOS input, nulling resistor, extra Miller capacitance while cz is high |
| `ota_buffer` | xschem | vdd vss in out ibias | unity-gain buffer for REF and both grounds, stable from no load to 170 pF |
| `bias` | xschem | vdd vss iout1 .. iout6 | beta multiplier on rppd with start-up, cascoded sinks of 10, 10, 3, 10, 2.5 and 2.5 uA |
| `level_shifter` | xschem | vddl vdd vss in out outb | cross-coupled shifter with the opening and closing delays |
| `level_shifter_critical` | xschem | vddl vdd vss in out outb | cross-coupled shifter with the slow fall of the critical group |
| `cf_pair` | xschem | a1 b1 a2 b2 | two 16 pF feedback capacitors, eight 2 pF units each in a common-centroid 4 x 4 array |
| `detector` | SPICE | vdd vss agnd det out outf ibias fb ca co sn cfa cfb | ota_miller with its CDS switches on one half of cf_pair |
| `excitation` | SPICE | vss ref exc eh el | S_EH and S_EL |
| `dse` | SPICE | vdd vss agnd out1 out2 vout ao aof ibias (switch gates) | auto-zeroed stage with two banks, a 10 pF offset-storage capacitor and an output switch |
| `sequencer` | SystemVerilog | phi1 phi2 rst_n (switch controls) | four-phase decode and the safe state |
| `alkis_frontend` | SPICE | vdd vddl vss vref phi1 phi2 rst_n exc det agnd vout | the whole front end |

The detector and the DSE bring their op-amp's output out twice (out and outf, ao and aof), joined one level up, so that the loop benches can break each loop at the op-amp output with Tian's double injection. The plan had one level-shifter cell and one ground buffer. The critical group needs a driver that starts at the edge, which the opening and closing driver can't give, so it has a cell of its own. The detectors got a ground of their own because the DSE's switched charge on a shared ground spoilt their settling (see `doc/failures/shared-analog-ground.md`).

### Files

| folder | contents |
|---|---|
| `xschem/` | leaf cells, netlisted by xschem in the build |
| `spice/` | detector, excitation, DSE and the front end |
| `rtl/`, `synth/` | the sequencer, its Yosys script and the writer of its transistor-level SPICE netlist |
| `benches/` | ngspice decks, one a bench, and the fixtures that they include |
| `alkis/` | the figure code that turns each deck's readings into the figures the limits name |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the figure code and the netlist writer; `tests/faults/` holds the planted faults |
| `doc/` | the design review table and one note a design failure |
