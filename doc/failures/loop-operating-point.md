# Loop bench: a railed operating point in charge transfer

At the crossing ss, 3.0 V, -40 C with bcs passives, `loop` gave no phase margin for the charge-transfer loop of either detector: the loop gain never crossed 0 dB. The operating point of that state had the op-amp output on vdd (3.0 V) and the summing node and det at 0.185 V, so the AC analysis linearised a saturated amplifier.

Cause: in charge transfer only Cf and the bench's 10 Gohm DC path close the loop at DC, and the circuit then has a second operating point with the output railed. ngspice's gmin and source stepping landed on it at that corner only.

Fix: the bench gives .nodeset of 1 V (the analog ground) on both outputs, their feedback sides, the summing nodes and det. The same run then found the output at 0.998 V and the summing node at 1.000 V, with 60.9 dB of loop gain at 10 Hz. A 1 Gohm DC path found the same point. The design is unchanged.
