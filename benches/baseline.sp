ALKIS baseline: vout - agnd at Cx = 0 from rst_n, both DSE banks
* reltol 3e-4 from the configuration. Against 3e-5, at tt on the same circuit, it moved the
* ends of the 16-sample window by 0.007 and 0.020 mV (a tenth of the 0.5 mV limit is 0.05 mV).
.include frontend.spice
.include stimulus.spice

.control
* the operating point by gmin stepping, or where that fails, from 20 us of transient in 10 ns
* steps with the supplies ramped over the first 2 us; source stepping is left out, since it
* failed in every run where gmin stepping did (failure note 'Whole-circuit operating point
* fails at ss_cold')
optran 1 1 0 10n 20u 2u
save v(vout) v(agnd)
tran 20n 12u 0 20n
let vdiff = v(vout) - v(agnd)
meas tran vout0_a find vdiff at=7.99u
meas tran vout0_b find vdiff at=11.99u
.endc
.end
