# Clock tree of the sequencer full of delay buffers

The first run of the sequencer through the stock OpenROAD flow stopped in clock tree synthesis with DPL-0036, because detailed placement could not seat 16,524 delay buffers (16,521 on phi2 and 3 on phi1) in the 90 um core. The design has three flip-flops.

Cause: phi1 and phi2 are not only clocks but also data of the phase decode (for example trk[0] is running and phi1). CTS takes the gates behind the clock ports for macro sinks, builds a tree for them apart from the registers' tree and then balances the latency of the two, which here meant padding one tree with delay buffers without end. `-delay_buffer_derate 0` did not stop it.

Fix: `flow/config.mk` builds the tree with `-no_insertion_delay`, which turns the balancing of macro and register latencies off. CTS then adds 15 clock buffers and the whole flow runs in about a minute. The clock-to-output paths through the decode are still timed, against the 10 ns output budget of the SDC, and their worst figure is in the slack that the flow prints.
