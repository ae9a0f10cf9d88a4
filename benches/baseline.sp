ALKIS baseline: vout - agnd at Cx = 0 from rst_n, both DSE banks
* reltol 3e-4 from the configuration. Against 3e-5, at tt on the same circuit, it moved the
* ends of the 16-sample window by 0.007 and 0.020 mV (a tenth of the 0.5 mV limit is 0.05 mV).
.include frontend.spice
.include stimulus.spice

.control
* should gmin and source stepping fail, the operating point comes from 20 us of
* transient with the sources held, in 10 ns steps
optran 1 1 1 10n 20u 0
save v(vout) v(agnd)
tran 20n 12u 0 20n
let vdiff = v(vout) - v(agnd)
meas tran vout0_a find vdiff at=7.99u
meas tran vout0_b find vdiff at=11.99u
.endc
.end
