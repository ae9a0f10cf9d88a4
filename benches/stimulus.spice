* supplies, reference, clocks and reset of the full-circuit benches
* The clocks start after one phase and a frame is four phases, so with 1 us phases
* frame k begins at 4k - 3 us.
.param tphase=1u
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vrefsrc vref_s 0 {vref}
rrefsrc vref_s vref 1k

* 250 kHz non-overlapping clocks and the reset, 5 ns edges, 50 ohm source
.include clocks.spice
rphi1 phi1_s phi1 50
rphi2 phi2_s phi2 50
rrst rst_s rst_n 50

.include cref16.spice
