# Shifter latches that did not flip at ss_cold

Two trials of the leaner cells worked at tt and ff_hot and failed at ss_cold, where vddl is 1.08 V and the input NMOS has the least drive.

1. A pull-up of 1 um by 0.45 um in the latch, to balance the two outputs of a cell, closed at 90 to 93 ns instead of about 53 ns at ss_cold. The input NMOS, with 1.08 V on its gate, could not pull xb down against it, so the other side only rose once the fight had dragged on.
2. The input NMOS of the x side has its gate on vddl and its source on the sequencer's output. Driven by a NAND gate of the sequencer, as `tra` and `trb` are, a cell with a 0.5 um by 1 um pull-up on x opened at 67 ns at ss_cold: the gate's series pull-down lifted the source, and the NMOS lost to the pull-up.

Fix: both pull-ups of the latch in the opening and closing cells are 0.5 um by 2 um, and both input NMOS are 4 um. At ss_cold the `trb` cell then opens at 32.5 ns at the T3 to T4 edge, with the other cells between 31.1 and 32.0 ns.

A third trial used a latch whose nodes were both slow, each rising and falling through resistors of its own, so that one latch gave two delayed outputs without delay inverters. Its closing took 75 to 130 ns at tt, because each side waited for the other through the fight of its pull-up and pull-down, and it was dropped.
