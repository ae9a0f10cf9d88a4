# Sharp shifter edges cost more run time than the devices saved

The first cut with fewer devices sharpened every output with a second inverter after the threshold stage, and its edges took under 1 ns. At the T2 to T3 edge of frame 3 it left a window of 20.4 ns at tt, and the gate bench gave at least 18.9 ns at ss_cold and 20.5 ns at ff_hot. But `signoff sim signoff/alkis.toml convert --corner tt` took 444 CPU-s, against 372 CPU-s for commit 017e8bb, with 645 MOSFETs instead of 777.

Cause: one transient of the convert deck with `rusage all` took 28,138 iterations at 8,786 time points, against 22,889 and 7,105 for 017e8bb. In the gate bench the time points after each edge were counted in 2 ns bins. The opening and closing clusters took 72 and 65 points an edge, against 41 and 30 before, because a node that flips in a fraction of a ns forces steps of tens of ps. Smaller output devices or extra wire load on the inner nodes changed the count by less than 5 %.

Fix: the opening and closing cells keep one inverter after the RC node, as before, with edges of 4 to 5 ns, and reach the window with thresholds near a rail instead (`level-shifter-fourth-window.md`). The critical cells keep their second stage, because their closing must be compensated too and their falling edge is slow by design. Run side by side on the same machine, `convert` at tt then took 475 CPU-s for the cells as drawn and 548 CPU-s for commit 017e8bb.
