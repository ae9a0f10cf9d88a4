# Switch groups without room for a fourth group

The eight-electrode channel needs a fourth switch group between the opening and closing groups, so at least 15 ns must lie between the last opening gate off and the first closing gate start at every corner, with every closing gate on by 60 ns. The shifters of commit 017e8bb left 11.7 ns at tt, 15.6 ns at ss_cold and 7.8 ns at ff_hot (the least of the four edges), and the critical cells closed fb1 at 65.7 ns at ss_cold. These figures come from a bench of the sequencer and all 24 shifters on the real switch gates, timed at the four edges of frame 3, run beside the sign-off benches. The `convert` bench of the same commit at tt gave a window of 13.0 ns (open_off_ns 30.63, close_start_ns 43.64) and close_on_ns 52.78.

Cause: every delay is a kit resistor charging a MIM capacitor, and both move by 10 % in the same direction at the slow and fast corners, so a delay spreads by about 1.5 to 1 between ss_cold and ff_hot. The opening and closing outputs were inverters reading that RC node near mid-supply, with edges of 5 to 8 ns, and the critical cell closed where its output PMOS overcame the degenerated pull-down, only about 1 V below vdd, which stretches the slow corner further.

Fix: each delay now ends where its node crosses a threshold that sits near a rail. The opening and closing cells read their falling delay node with an output inverter that trips near 1 V (2 um PMOS, 8 um NMOS), so the long closing delay gains at the slow corner what the RC loses. The critical cells let the latch node that rises for closing do so through 173 or 182 kohm onto 0.15 pF, read it with an inverter that trips near 2 V, and drive the degenerated output stage from that inverter. The opening resistors were then set for a 3 ns gap at ff_hot and the closing resistors for the window at ss_cold.

Two attempts on the way did not hold. An output inverter that trips near 1 V after the old delay stage, with nothing else changed, closed with an 8 ns edge, which left about 1 ns before 60 ns at ss_cold. A weak NMOS from the delay node to vss, gated by the output, sharpened that edge to 3 ns but fought the opening delay, which grew from 17 to 28 ns at tt with an 8 ns fall.
