ALKIS supply: baseline at Cx = 0 at vdd = 3.0 and 3.6 V from rst_n, both DSE banks
* reltol 1e-4, tighter than the configuration's 3e-4: against 3e-5, at tt on the same
* circuit, 3e-4 moved the figure by 0.064 mV/V, more than a tenth of the 0.1 mV/V limit, and
* 1e-4 by 0.005 mV/V (0.038 against 0.043 mV/V).
* Both supplies run in one deck, so that a mismatch sample keeps its draw in both. vddl and
* vref stay at the corner's values.
.include frontend.spice
.include stimulus.spice

.control
* should gmin and source stepping fail, the operating point comes from 20 us of
* transient with the sources held, in 10 ns steps
optran 1 1 1 10n 20u 0
option reltol=1e-4
save v(vout) v(agnd) v(vdd)

* low supply
alterparam vdd=3.0
reset
tran 20n 12u 0 20n
let vdiff = v(vout) - v(agnd)
meas tran vdd_lo find v(vdd) at=11.99u
meas tran vout0_a_lo find vdiff at=7.99u
meas tran vout0_b_lo find vdiff at=11.99u

* high supply
alterparam vdd=3.6
reset
tran 20n 12u 0 20n
let vdiff = v(vout) - v(agnd)
meas tran vdd_hi find v(vdd) at=11.99u
meas tran vout0_a_hi find vdiff at=7.99u
meas tran vout0_b_hi find vdiff at=11.99u
.endc
.end
