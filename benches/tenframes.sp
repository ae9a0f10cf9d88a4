ALKIS tenframes: vout at Cx = 2 pF at the end of T3 of frames 2 to 10, from rst_n
* The run that covers the operating point: every full-circuit bench starts from the operating
* point that ngspice finds, through its transient fallback where gmin and source stepping fail,
* and reads frames 3 and 4. If that start left anything unsettled, the later frames would differ.
.include frontend.spice
.include stimulus.spice
.param cx=2p

.control
optran 1 1 1 10n 20u 0
save v(vout) v(agnd)
tran 20n 40u 0 20n
let vdiff = v(vout) - v(agnd)
foreach frame 2 3 4 5 6 7 8 9 10
  let at = 4u*$frame - 0.01u
  meas tran vout_frame$frame find vdiff at=$&at
end
.endc
.end
