# Op-amp gain block run railed

The first block run for the model's op-amp gain held each op-amp open loop, with 10 Gohm from the output to the inverting input for its DC point and 1 F from that input to ground, and read the gain at 0.01 Hz. Every op-amp read a gain near 2e-16 with its output at vdd.

Cause: ngspice's gmin and source stepping failed on the bias cell, and the transient operating point that it fell back to could not charge 1 F through 10 Gohm, so each op-amp was left railed with its input at about 0.1 V.

Fix: each op-amp now runs at unity gain with a 0 V source in series in the loop, carrying the AC drive. The DC point is a plain follower and converges, and A = |v(out)/v(inn)| at 1 Hz. At tt the detector op-amp reads 11,900 (81.5 dB) and the DSE op-amp 14,300.
