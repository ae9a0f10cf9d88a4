# Stability benches: loop gain with the current ratio reversed

`loop` and `dse_loop` break each op-amp loop at its output with a voltage source vi from the feedback side (fbk) to the output (amp) and a current source ii into amp, and combine the two runs as T = (Tv Ti - 1)/(Tv + Ti + 2), with Tv = -v(amp)/v(fbk). They took Ti = (1 + iv)/iv, where iv is vi's branch current.

Cause: iv flows from fbk through vi into amp, so the load side takes -iv and the driver 1 + iv. Ti is the driver's current over the load's, -(1 + iv)/iv. With the sign reversed, an inverting amplifier of gain 10 behind 1 kohm that drives 1 kohm read T = -61 instead of 5. The error grows with the driver's impedance against the load's. It was small in the transfer loops and large in auto-zero, where the op-amp output drives det's 150 pF and Cf through the feedback switch. Every margin came from the same expression and no test held it against a known loop, so nothing showed it.

Margins in degrees of CD1's loops (extracted core) and the DSE's (schematic), at tt / ss_cold / ff_hot, from `signoff sim signoff/alkis.toml loop dse_loop --corner tt,ss_cold,ff_hot` on a copy of commit 09a961b with the old line put back (before) and on 09a961b itself (after). The before figures of the detectors' transfer loop and the DSE's auto-zero loop are the ones the README carried:

| loop | before | after |
|---|---|---|
| detector, auto-zero | 112.3 / 115.5 / 108.9 | 65.96 / 68.13 / 63.61 |
| detector, transfer | 95.23 / 94.60 / 96.37 | 90.15 / 89.21 / 91.50 |
| DSE, auto-zero | 73.23 / 74.63 / 71.0 | 60.32 / 61.36 / 58.55 |
| DSE, transfer | 98.4 / 98.7 / 98.4 | 89.16 / 89.75 / 88.79 |

Fix: Ti = -(1 + iv)/iv in both decks. `tests/test_loop_gain.py` runs the decks' own lines on three known loops (T = 5, 8 and 10/(1 + j)), where the old line read -61, 14.2 and 4.08 + 5.08j. The circuit is unchanged. Every margin still holds 55 degrees, with about 9 degrees to spare in the detectors' auto-zero and 3.5 degrees in the DSE's at ff_hot. At the crossings (`make crossings`) the least are 63.6 degrees for the detectors at ff_hot and 58.3 degrees for the DSE at ss, 3.0 V, -40 C with bcs passives.

The margins quoted in the notes 'ota_miller: tenfold extra Miller capacitance too slow for the DSE', 'ota_miller: systematic offset' and 'First result after reset read low' were read with the reversed sign.
