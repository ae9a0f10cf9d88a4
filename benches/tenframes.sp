ALKIS tenframes: vout at Cx = 2 pF at the end of T3 of frames 2 to 10, from rst_n
* reltol 1e-4, as supply, which reads differences of a few uV too; outside the rows.
* The run that covers the operating point: every full-circuit bench starts from the operating
* point that ngspice finds from the nodesets of frontend.spice, and reads frames 2 and 3, which
* carry the results of frames 1 and 2. If that start left anything unsettled, the later frames
* would differ.
.include frontend.spice
.include stimulus.spice
.param cx=2p

.control
optran 1 1 1 10n 20u 0
option reltol=1e-4
save v(vout) v(agnd)
tran 20n 40u 0 20n
let vdiff = v(vout) - v(agnd)
foreach frame 2 3 4 5 6 7 8 9 10
  let at = 4u*$frame - 0.01u
  meas tran vout_frame$frame find vdiff at=$&at
end
.endc
.end
