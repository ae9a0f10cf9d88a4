# Kit cell models rejected by Icarus

The first gate-level run of the sequencer did not compile. Icarus 13 stopped on every `ifnone` in the kit's `sg13g2_stdcell.v` with "sorry: ifnone with an edge-sensitive path is not supported", with or without `-gspecify`.

Cause: the kit's specify blocks put an `ifnone` on edge-sensitive paths such as `(posedge A1 => (X : A1))`. IEEE 1800-2017, section 30.4.4.4, allows `ifnone` on simple module paths only, and Icarus enforces that. No define of the kit removes the specify blocks.

Fix: `tb/run.py` writes a copy of the models into `build/logic/` without each `ifnone` line and the path line below it. Every path delay in the kit is 0.0, so nothing that the simulation does changes. The primitives in `sg13g2_udp.v` are used as the kit ships them.

Two things in the flip-flop models were checked and found harmless in Icarus. The `delayed_CLK`, `delayed_D` and `delayed_RESET_B` wires that `$setuphold` and `$recrem` drive become plain copies of the pins, so the flip-flops work without `-gspecify`. The `notifier` register stays unknown for the whole run, and the flip-flop primitive reacts only to a change of its notifier, which never comes because Icarus runs no timing checks. The same fact means that the reset test can't show what a recovery violation does in silicon: a release of rst_n on a phi1 edge gives a clean 0 or 1 here, never an unknown.
