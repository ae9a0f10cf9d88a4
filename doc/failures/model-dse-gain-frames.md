# DSE gain read in later frames

To shorten the model's DSE block run, both input levels were put into one transient: 0 V in frames 2 and 3 and 125 mV from T1 of frame 4, read in frames 4 and 5. The gain at tt moved from 0.99990 to 1.00015, and the model's agreement with the transistors from 0.071 % to 0.095 %.

Cause: the DSE's offset is still settling by about 30 uV between frames 3 and 5 after reset, which is 0.024 % of the 125 mV step. The full-circuit benches read vout in frames 2 and 3, so the block run must read both levels there too.

Fix: the DSE block run is back to two transients, each read in frames 2 and 3. The switch-charge run kept its single transient (ground stepped in frame 4, frames 3 and 5 read), which gave the same charges to every printed digit. The block runs now go side by side instead.
