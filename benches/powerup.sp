ALKIS powerup: vdd up before vddl, rst_n released late, Cx = 2 pF
* reltol 1e-4, tighter than the configuration's 3e-4: with 3e-4 the run stopped on 'timestep
* too small' at the first phi1 edge after reset, at tt (failure note 'Power-up run stopped by reltol
* 3e-4').
* vdd ramps in 5 us while vddl is still at 0 V, so every level shifter settles at random.
* vddl follows at 8 to 10 us and rst_n rises at 14 us, so the first frame starts at the
* phi1 edge of 17 us. The bench prints vout at the end of T3 of the first four frames and
* the largest current out of the REF buffer and into det.
.include frontend.spice
.param cx=2p tphase=1u

vdd vdd 0 pwl(0 0 5u {vdd})
vddl vddl 0 pwl(0 0 8u 0 10u {vddl})
vrefsrc vref_s 0 {vref}
rrefsrc vref_s vref 1k
vphi1 phi1_s 0 pulse(0 {vddl} {tphase} 5n 5n {tphase-5n} {4*tphase})
rphi1 phi1_s phi1 50
vphi2 phi2_s 0 pulse(0 {vddl} {3*tphase} 5n 5n {tphase-5n} {4*tphase})
rphi2 phi2_s phi2 50
vrst rst_s 0 pwl(0 0 14u 0 14.005u {vddl})
rrst rst_s rst_n 50

.control
* should gmin and source stepping fail, the operating point comes from 20 us of
* transient with the sources held, in 10 ns steps
optran 1 1 1 10n 20u 0
option reltol=1e-4
save v(vout) v(agnd) @n.xdut.xexc.xeh.nsg13_hv_nmos[ids] i(vdet)
tran 20n 33u 0 20n
let vdiff = v(vout) - v(agnd)
meas tran vout_frame1 find vdiff at=19.99u
meas tran vout_frame2 find vdiff at=23.99u
meas tran vout_frame3 find vdiff at=27.99u
meas tran vout_frame4 find vdiff at=31.99u
let iref_out = abs(@n.xdut.xexc.xeh.nsg13_hv_nmos[ids])
let idet = abs(i(vdet))
meas tran iref_peak max iref_out from=0 to=33u
meas tran idet_peak max idet from=0 to=33u
meas tran iref_peak_reset max iref_out from=0 to=17u
meas tran idet_peak_reset max idet from=0 to=17u
.endc
.end
