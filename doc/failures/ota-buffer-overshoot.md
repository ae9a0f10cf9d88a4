# ota_buffer: overshoot on the source electrode

The first cut overshot the 1 V electrode step by 36 mV (3.6%).

Cause: while out sits low for about 40 ns after S_EH closes, the first stage drives the high-impedance node up at the tail current over its 20 pF, and that charge is paid back as overshoot.

Fix: the tail was cut from 60 to 40 uA and the follower doubled to 600 um, which gave 29.5 mV and settling to 0.02% in 455 ns at typical. It can't reach zero, because the high-impedance node must return to its starting voltage.
