# Operating point only through the transient fallback

No full-circuit run finds its operating point directly. In runs of convert on the schematic of the front end, one bench at one corner at a time, the direct Newton step failed at every corner, dynamic gmin stepping took about 10 s at tt and ff_hot, and at ss_cold gmin and source stepping both failed, so the operating point came from the 20 us transient fallback (63 s in all). From that start, vout at Cx = 0 read 6 uV higher at ss_cold than from the DC solution, through frame 10.

Cause: the three sg13g2_dfrbpq_1 flip-flops of the sequencer sit in reset at time zero, and several of their inner nodes then lie between transistors that are all off, so only leakage sets them. A lone flip-flop in reset failed the direct step at tt, and 1 Gohm on two of its nodes let it converge. The whole circuit still failed with 100 Mohm on every inner node of the sequencer, and a gmin factor of 2 with 200 iterations a step failed 3 of 7 ss_cold mismatch samples.

Tried, not taken: a committed .nodeset of every node at each corner's DC solution made the direct step converge in 12 to 32 iterations at all three corners, for 16 mismatch samples at each. The files must be written again after every change that moves the operating point, and the drawn core renames its inner nodes, so they were left out. The ten-frame run (`tenframes`) covers the start instead: frames 4 to 10 agree within 4.2 uV at tt, and the rows read frames 3 and 4. The 6 uV at ss_cold is inside every row's margin.
