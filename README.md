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

Every figure below comes from the schematic (xschem leaves and hand-written SPICE above them, with estimated wire loads on the sequencer), simulated by `signoff run signoff/alkis.toml` in `.ci/run` on a clean clone, started 2026-12-23 06:28 UTC, which ended in SIGNOFF OPEN after 3932 s. Nothing comes from the model or an extracted layout yet, because neither is built. The rows that are not built yet are listed in `signoff/pending`, with one open measurement item: the reading of the lone 16 pF that normalises function and sensitivity moves by about 0.5 % with the time step (`doc/failures/reference-charge-step.md`).

| row | limit | worst figure | where |
|---|---|---|---|
| function_tt | 118.75 to 131.25 mV | 125.61 mV | tt |
| function | 118.75 to 131.25 mV | 125.57 to 125.63 mV | all three corners |
| sensitivity | within +-2 % | 0.507 % | ff_hot |
| linearity | 0.2 % of full scale | 0.0020 % | ss_cold |
| baseline, 3 sigma of 16 samples | within +-0.5 mV | -0.125 to -0.001 / +0.028 to +0.129 / -0.318 to -0.150 mV | tt / ss_cold / ff_hot |
| drift | 3 fF | 0.120 fF | tt |
| drift_mismatch (the project's row, 4 seeds) | 3 fF | 0.249 fF | tt, seed 2 |
| settling | 0.1 % | 0.0254 % | tt |
| detector_pm | 55 degrees | 94.7 degrees | ss_cold |
| ref_buffer_pm | 55 degrees | 74.1 degrees | ff_hot |
| agnd_buffer_pm | 55 degrees | 70.8 degrees | ff_hot |
| dse_pm | 55 degrees | 96.0 degrees | ff_hot |
| startup | 0.95 to 1.05 | 1.000 | all three corners |
| power | 8 mW | 5.65 mW | tt |
| noise (stretch) | 2 fF rms | 1.38 to 1.95 fF rms | worst at ff_hot |
| fault no_startup | caught by startup | 3.6e-8 at ss_cold | caught at tt and ss_cold |
| fault bank_b_sample_open | caught by function_tt | 94.18 mV | tt |

The baseline cells give the mean - 3 sigma and mean + 3 sigma of each corner's 16 samples.

The noise figure is an estimate from `.noise`, folded by the sampling and averaged over 25 frames, because ngspice has no periodic noise analysis.

## Using it

The project needs the `signoff` command of the machine image, besides ngspice, xschem, Magic, Yosys, KLayout's Python module and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff` runs the benches at every corner and judges each figure against the locked limits in `signoff/alkis.limits.toml` and `signoff/alkis_core.limits.toml`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

| command | what it does |
|---|---|
| `make convert` | builds the netlists and the layout and runs one conversion at typical, printing vout at 0 and 2 pF for both DSE banks (about 5 minutes) |
| `make layout` | draws the core in Magic into `build/layout/alkis_core.gds` |
| `make check` | builds everything, runs the project's own tests, then `signoff run` on every configuration in `signoff/`, side by side |
| `make crossings` | runs convert and each block's shortest bench at the crossings of the ranges and writes `doc/crossings.md` (about 25 minutes, outside CI) |
| `make powerup` | the power-up case at typical (vdd before vddl and a late reset), also a row of `make check` |
| `make layout-png` | writes the layout picture `doc/alkis_core_layout.png` |

`.ci/run` installs what the build uses and runs `make check`. `signoff sim signoff/alkis.toml tenframes --corner tt` runs ten frames from rst_n, the run that covers the operating point of the full-circuit benches.

## Design

A frame is one period of the 250 kHz two-phase clock, four phases of 1 us. CD1 goes through reset, auto-zero, charge transfer and hold in T1 to T4, and CD2 through charge transfer, hold, reset and auto-zero. The source electrode steps up at T1 for CD2 and down at T3 for CD1, so the two outputs move apart while the switch errors of the pair move together. The DSE samples each detector at the end of its transfer and of its hold, with two banks of four 2 pF capacitors that take alternate frames, and forms vout - agnd = (out1,ct + out1,hold - out2,ct - out2,hold)/4.

The DSE transfers a frame's samples in T1 of the next frame. Its output switch closes in T2 and T3 only, so vout takes the new result once the transfer has settled and holds it on a 20 pF hold capacitor to agnd through T4 and T1, while the DSE is auto-zeroed and transfers the next bank. A result is therefore on vout from T2 of the next frame to the end of the T1 after it. The row `vout_hold` holds vout - agnd at the ends of T2, T3, T4 and T1 within 0.1 % of full scale. agnd itself is kicked by the DSE's auto-zero and transfer by a few mV just after the T4 and T1 edges, so a next stage samples vout - agnd near the end of a phase; `convert` prints the excursion in the last 0.2 us of T3, T4 and T1 (vout_late_pct_fs). The benches read vout at the end of T3 in frames 3 and 4, one result from each bank.

Switch events at a phase boundary come in three groups. The auto-zero switches, the DSE bottom-plate switches and the DSE output switch are driven by `level_shifter_critical`, which starts to fall at the clock edge with a slope of about 13 ns and is off by 11 ns at typical. Every other switch is driven by `level_shifter`, which opens about 25 ns and closes about 43 ns after the edge. `convert` prints these times at the T2 to T3 edge of frame 3, and the row `group_gap` holds the least gap between groups at 3 ns or more.

After `rst_n` the sequencer holds CD1 in reset, CD2 in auto-zero on det, exc low and the DSE in auto-zero with every sampling capacitor on a ground, until the first phi1 edge, so the first T1 is a valid transfer. The row `powerup` ramps vdd before vddl, releases `rst_n` late and holds the first full result within 0.1 % of full scale of the fourth.

### Blocks

| block | kind | ports | job |
|---|---|---|---|
| `ota_miller` | xschem | vdd vss inp inn out ibias cz | two-stage Miller op-amp, PMOS input, nulling resistor, extra Miller capacitance while cz is high |
| `ota_buffer` | xschem | vdd vss in out ibias | unity-gain buffer for REF and both grounds, stable from no load to 170 pF |
| `bias` | xschem | vdd vss iout1 .. iout6 | beta multiplier on rppd with start-up, cascoded sinks of 10, 10, 3, 10, 2.5 and 2.5 uA |
| `level_shifter` | xschem | vddl vdd vss in out outb | cross-coupled shifter with the opening and closing delays |
| `level_shifter_critical` | xschem | vddl vdd vss in out outb | cross-coupled shifter with the slow fall of the critical group |
| `cf_pair` | xschem | a1 b1 a2 b2 vss | two 16 pF feedback capacitors, eight 2 pF units each in a common-centroid 4 x 4 array inside a ring of dummies |
| `alkis_core` | xschem, drawn | see below | both detectors (ota_miller, CDS switches, cz gates) and cf_pair |
| `excitation` | SPICE | vss ref exc eh el | S_EH and S_EL |
| `dse` | SPICE | vdd vss agnd out1 out2 vout ao aof ibias (switch gates) | auto-zeroed stage with two banks, a 10 pF offset-storage capacitor, an output switch and its hold capacitor |
| `decoupling_agnd`, `decoupling_agcd` | SPICE | plus minus | 100 pF and 50 pF of ground decoupling in units that the kit's MIM.g allows |
| `sequencer` | SystemVerilog | phi1 phi2 rst_n (switch controls) | four-phase decode and the safe state |
| `alkis_frontend` | SPICE | vdd vddl vss vref phi1 phi2 rst_n exc det agnd vout | the whole front end |

The core brings each op-amp's output out twice (out1 and outf1, out2 and outf2), joined one level up, and each Cf top plate (cfa1, cfa2), so that `loop` can break each of the eight detector loops at the op-amp output with Tian's double injection on the extracted netlist. The DSE does the same with ao and aof. The plan had one level-shifter cell and one ground buffer. The critical group needs a driver that starts at the edge, which the opening and closing driver can't give, so it has a cell of its own. The detectors got a ground of their own because the DSE's switched charge on a shared ground spoilt their settling (see `doc/failures/shared-analog-ground.md`).

### The drawn core

`layout/alkis_core.tcl` draws the core in Magic with the kit's own device generators, wired by explicit coordinates: CD1 on the left, cf_pair on the axis, and CD2 as the same cell mirrored about the axis, so that every net of one half has its mirror image in the other. The build (`make layout`) writes `build/layout/alkis_core.gds` and adds the EXTBlock layer that Magic leaves off rppd (`layout/extblock.py`). `signoff/alkis_core.toml` runs the kit's DRC, LVS against `build/xschem/alkis_core.spice` (the sheet's netlist without its estimated wire loads) and the two-point sensitivity row on the extracted netlist, and `signoff/alkis.toml` simulates the same extraction in every row that instantiates the core, with the fingers of each transistor merged back into one multi-finger device by `layout/merge_fingers.py` (494 finger devices become the schematic's 44, which brings a full-circuit run back to about its schematic run time; `doc/failures/extracted-core-run-time.md`).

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

### Files

| folder | contents |
|---|---|
| `xschem/` | leaf cells and the core, netlisted by xschem in the build |
| `spice/` | excitation, DSE, ground decoupling and the front end |
| `layout/` | the core's Magic script, the EXTBlock fix-up, the finger merge of its extraction and the picture's script |
| `rtl/`, `synth/` | the sequencer, its Yosys script and the writer of its transistor-level SPICE netlist |
| `benches/` | ngspice decks, one a bench, and the fixtures that they include; `clocks.spice` is written by `edges.py` |
| `alkis/` | the figure code that turns each deck's readings into the figures the limits name |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `crossings/` | the configuration of the crossings, outside CI, and the writer of `doc/crossings.md` |
| `tests/` | tests of the figure code and the netlist writer; `tests/faults/` holds the planted faults |
| `doc/` | the design review table, the crossings table, the layout picture and one note a design failure |
