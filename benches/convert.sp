ALKIS convert: vout at Cx = 0 and 2 pF from rst_n, the results of frames 1 and 2
* reltol 3e-4 from the configuration. Against 3e-5, at tt on the same circuit, it moved
* function by 0.030 mV (a tenth of its margin is 0.625 mV), vout at Cx = 0 by 25 uV (baseline
* +-0.5 mV), vout_hold by 0.0002 % and group_gap by 0.07 ns. 1e-3 stopped on 'timestep too
* small' at a clock edge in an earlier circuit.
.include frontend.spice
.include stimulus.spice

.control
* should gmin and source stepping fail, the operating point comes from 20 us of
* transient with the sources held, in 10 ns steps
optran 1 1 1 10n 20u 0
save v(vout) v(agnd) v(vdd) v(cref) v(cref_lo) v(xdut.gfb1) v(xdut.gsa2) v(xdut.gca1) v(xdut.geh)
+ v(xdut.gco1) v(xdut.gfb2) v(xdut.gel) v(xdut.gt3) v(xdut.gsa3) v(xdut.agcd)
tran 20n 12u 0 20n
let cref16_across = v(cref) - v(cref_lo)
meas tran cref16_vs find v(cref_lo) at=0.9u
meas tran cref16_vc find cref16_across at=0.9u
let vdiff = v(vout) - v(agnd)
meas tran vout0_a find vdiff at=7.99u
meas tran vout0_b find vdiff at=11.99u

* switch gates at the T2 to T3 boundary of frame 3, the phi2 edge at 11 us
let edge = 11u
let fall_start = 0.9*v(vdd)[0]
let fall_end = 0.1*v(vdd)[0]
foreach gate gfb1 gsa2
  meas tran t_crit_{$gate}_start when v(xdut.{$gate})=$&fall_start fall=1 from=$&edge
  meas tran t_crit_{$gate}_off when v(xdut.{$gate})=1.2 fall=1 from=$&edge
  meas tran t_crit_{$gate}_low when v(xdut.{$gate})=$&fall_end fall=1 from=$&edge
end
* gca1 also drives the DSE's T2 tracking switch
foreach gate gca1 geh
  meas tran t_open_{$gate}_start when v(xdut.{$gate})=$&fall_start fall=1 from=$&edge
  meas tran t_open_{$gate}_off when v(xdut.{$gate})=1.2 fall=1 from=$&edge
end
foreach gate gco1 gfb2 gel gt3 gsa3
  meas tran t_close_{$gate}_start when v(xdut.{$gate})=1.5 rise=1 from=$&edge
  meas tran t_close_{$gate}_on when v(xdut.{$gate})=$&fall_start rise=1 from=$&edge
end

* This run goes on to 14 us for the hold of the result of frame 2. The result of frame 1
* follows the safe state's zero, and vout is still settling from that step at the end of T2.
alterparam cx=2p
reset
tran 20n 14u 0 20n
let vdiff = v(vout) - v(agnd)
meas tran vout2_a find vdiff at=7.99u
meas tran vout2_b find vdiff at=11.99u

* detectors' ground at the end of each auto-zero and of the next transfer, frame 3
meas tran agnd_az2 find v(xdut.agcd) at=8.99u
meas tran agnd_ct2 find v(xdut.agcd) at=9.99u
meas tran agnd_az1 find v(xdut.agcd) at=10.99u
meas tran agnd_ct1 find v(xdut.agcd) at=11.99u

* the result of frame 2 on vout at the end of each phase, from T2 of frame 3 to T1 of frame 4,
* and its largest excursion in that time
meas tran hold_t2 find vdiff at=10.99u
meas tran hold_t3 find vdiff at=11.99u
meas tran hold_t4 find vdiff at=12.99u
meas tran hold_t1 find vdiff at=13.99u
meas tran hold_max max vdiff from=10.99u to=13.99u
meas tran hold_min min vdiff from=10.99u to=13.99u
* the same in the last 0.2 us of T3, T4 and T1, where a next stage samples
meas tran late_max3 max vdiff from=11.79u to=11.99u
meas tran late_min3 min vdiff from=11.79u to=11.99u
meas tran late_max4 max vdiff from=12.79u to=12.99u
meas tran late_min4 min vdiff from=12.79u to=12.99u
meas tran late_max1 max vdiff from=13.79u to=13.99u
meas tran late_min1 min vdiff from=13.79u to=13.99u
.endc
.end
