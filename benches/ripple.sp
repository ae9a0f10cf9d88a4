ALKIS ripple: vout - agnd at Cx = 0 with a 100 mV sine on vdd at four phases, against none
* Outside CI: make ripple runs it at 1 kHz, 10 kHz, 100 kHz and 1 MHz (--at fripple=...).
* Each run starts the sine at 0, 90, 180 and 270 degrees, so a ripple much slower than the
* frame is read at its crests and zero crossings, and one at a multiple of the frame rate
* at four fixed phases against the switch events. reltol 1e-4, as supply, which reads
* differences of a few uV too.
.include frontend.spice
.include clocks.spice
.param tphase=1u fripple=1k phase=0 amplitude=0

vdd vdd 0 sin({vdd} {amplitude} {fripple} 0 0 {phase})
vddl vddl 0 {vddl}
vrefsrc vref_s 0 {vref}
rrefsrc vref_s vref 1k
rphi1 phi1_s phi1 50
rphi2 phi2_s phi2 50
rrst rst_s rst_n 50

.control
optran 1 1 1 10n 20u 0
option reltol=1e-4
save v(vout) v(agnd)
tran 20n 12u 0 20n
let vdiff = v(vout) - v(agnd)
meas tran still_a find vdiff at=7.99u
meas tran still_b find vdiff at=11.99u
* printed here, since a vector lives in the plot of the run that made it
let ripple_v = 0.1
print ripple_v
alterparam amplitude=$&ripple_v
foreach degrees 0 90 180 270
  alterparam phase=$degrees
  reset
  tran 20n 12u 0 20n
  let vdiff = v(vout) - v(agnd)
  meas tran rippled{$degrees}_a find vdiff at=7.99u
  meas tran rippled{$degrees}_b find vdiff at=11.99u
end
.endc
.end
