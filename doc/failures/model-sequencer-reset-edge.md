# Sequencer outputs unknown after a reset without an edge

The sequencer's flops reset on `negedge rst_n`. A testbench that declares `logic rst_n = 0` gives the variable its value before time 0 without an event, so the reset never happens and `running`, `frame` and `half` stay unknown. `trk` then read `x0x0` before the first clock. The model testbench starts `rst_n` from x and drives it to 0 at time 0, which is an edge. A logic testbench around the sequencer needs the same, or a reset pulse from 1.
