# Baseline that fell with the supply

The baseline fell by 0.41 mV per volt of vdd at typical process: `supply` at tt read +0.055 mV at 3.0 V and -0.193 mV at 3.6 V (worse bank -0.408 mV/V), and the crossings table gave 0.36 to 0.41 mV/V at every process. It put ff_hot, at 3.6 V, furthest from zero, with a 16-sample window of -0.358 to -0.147 mV.

Cause: the dummies on the summing node were sized to null the baseline at 3.3 V by letting charges that change with vdd in different ways cancel, which holds at one supply only.

The terms were found in the DSE block run that `model/blocks.py` uses (the real sequencer, the DSE's 18 level shifters, the agnd buffer and the bias, with the detector outputs held at agnd behind 50 ohm). It shows the same term as the whole circuit, +0.048 mV at 3.0 V and -0.198 mV at 3.6 V. Each group of shifters was then given a supply of its own and raised from 3.3 to 3.6 V alone, so that only its gate swing changed:

| shifters | switches they drive | baseline change (mV/V) |
|---|---|---|
| ltra, ltrb | bank switches, closing onto the summing node | -2.47 |
| lcf | CF clear and the summing-node dummies | +1.24 |
| ldz | auto-zero, xaz1 and xaz2 | +0.48 |
| lsel | bank select | +0.30 |
| lsa1 to lsb4 | bottom-plate sampling | -0.02 |
| lt1 to lt4 | tracking | +0.01 |
| lout | output switch | 0.00 |
| none (op-amp, buffer and bias supply) | | 0.00 |

A second set of runs changed one width and read the baseline at 3.0 and 3.6 V in one run. The value at 3.3 V below is the mean of the two readings.

| change | slope (mV/V) | baseline at 3.3 V (mV) |
|---|---|---|
| none | -0.41 | -0.07 |
| dummies 1.4 um | +0.17 | +1.07 |
| dummies 1.88 um | +0.77 | +2.26 |
| xaz1 1 um | -0.64 | -0.64 |
| xaz2 1 um | -0.42 | -0.19 |
| select switches 1 um | -0.56 | -0.46 |
| bottom-plate switches of capacitors 1 and 2 at 4 um | -0.41 | -0.47 |

So the terms come in three shapes. The bank switches and the dummies move the baseline by about 2 mV at 3.3 V for each mV/V of slope, because their charge is the channel charge of a switch fully on at about 1 V. The select switches and xaz1 move it by about 2.5 mV for each mV/V. A select switch opens at the frame boundary with both of its sides floating, and capacitors 1 and 2 are transferred with that top plate on the summing node, so part of its charge is transferred too. xaz2 and the bottom-plate switches, which are in the critical group with agnd on one side, move the baseline and leave its slope alone, because the slow fall releases their charge near the threshold, where the gate swing no longer counts. At 0.94 um the dummies nulled the baseline at 3.3 V against terms of the other two shapes and left a slope of -0.41 mV/V.

Fix, in two parts, each with one shape:
1. The dummies are widened to 1.27 um, which zeroes the summed slope of the bank switches, the dummies, the select switches and xaz1.
2. The bottom-plate switches of capacitors 1 and 2 are widened to 5.9 um in both banks, against 2 um for capacitors 3 and 4. Capacitors 1 and 2 hand that pedestal to the summing node with the sign opposite to 3 and 4, so the difference is a charge that does not follow vdd, and it cancels the rest.

A straight-line fit to the runs above gave 1.27 um and 5.7 um. With 5.7 um the DSE block run read slopes of +0.017, +0.010 and +0.018 mV/V at tt, ss_cold and ff_hot, and baselines of +0.034 mV at tt (3.3 V), -0.026 mV at ss_cold (3.0 V) and +0.111 mV at ff_hot (3.6 V). The 5.9 um kept moves all three by about -0.04 mV, which centres them on zero (below).

Attempts, each read by `supply` at tt on the whole front end as the worse bank:
1. Dummies at 1.27 um and the bottom-plate switches of capacitors 1 and 2 at 5.9 um: +0.017 mV/V (bank A -0.002 mV/V), with -0.011 mV at 3.0 V and -0.013 mV at 3.6 V. Kept.

With the fix, the nominal baseline reads -0.013 mV at tt, -0.055 mV at ss_cold and +0.062 mV at ff_hot (`baseline` without mismatch), against -0.063, +0.076 and -0.235 mV before. At ff_hot the 16 mismatch samples give a window of -0.060 to +0.191 mV (mean +0.066 mV, sigma 0.042 mV), against -0.358 to -0.147 mV (sigma 0.035 mV) before. The sigma is a little larger, most likely from the mismatch of the wider bottom-plate switches.

The baseline now moves more with process and temperature at a fixed supply than it did, because the pedestal of step 2 follows the threshold. `drift` at tt reads 0.73 fF of its 3 fF limit, against 0.16 fF before. `convert` at tt still reads a span of 124.46 mV, vout_hold 0.062 % of full scale and a least group gap of 8.98 ns, and the critical group, which includes the gates of the wider switches, is off at 14.25 ns against 14.2 ns in the datasheet. `transfer` at tt reads a sensitivity error of -0.433 % and a linearity of 0.0019 % of full scale, against -0.432 % and 0.0015 % in the datasheet.
