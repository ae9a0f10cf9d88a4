# Planted fault no_startup: patch no longer applied after the redraw

`tests/faults/no_startup.patch` removed the start-up circuit by matching exact lines of `xschem/bias.sch`. Once the sheet was redrawn with wires, those lines (and their coordinates) no longer existed, so the fault could not be planted and the `faults` check would have failed on the patch step.

Fix: the patch was written again against the wired sheet. It removes the same devices (MS1, MS2, MS3 and the wire load C6 on start), together with their wires, labels and notes, and nothing else. The faulty sheet netlists to the earlier bias netlist minus exactly those four instances. A patch of a sheet must be rewritten whenever the sheet is redrawn, and `patch -p1 --dry-run` on every file in `tests/faults/` shows whether one still applies.
