# Sequencer netlist with two ports on one net

The first SPICE netlist of the sequencer listed az2 twice in its port list, once for itself and once for dz, because Yosys drives outputs with the same function from one net. SPICE has no alias between two ports, so one of them would have been left open.

Fix: the synthesis script runs `insbuf` after `opt_clean`, which gives each such output its own sg13g2_buf_1 (two buffers, for dz and trk1).
