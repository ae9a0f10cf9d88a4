ALKIS power: all supplies over frames 2 and 3 at Cx = 1 pF
* reltol 3e-4 from the configuration. Against 3e-5, at tt on the same circuit, it moved the
* power by 0.0003 mW (limit 8 mW).
.include frontend.spice
.include stimulus.spice
.param cx=1p

.control
* should gmin and source stepping fail, the operating point comes from 20 us of
* transient with the sources held, in 10 ns steps
optran 1 1 1 10n 20u 0
save v(vdd) v(vddl) v(vref_s) i(vdd) i(vddl) i(vrefsrc)
tran 20n 13u 0 20n
let supply = -(v(vdd)*i(vdd) + v(vddl)*i(vddl) + v(vref_s)*i(vrefsrc))
let logic = -v(vddl)*i(vddl)
meas tran power_w avg supply from=5u to=13u
meas tran logic_w avg logic from=5u to=13u
let power_mw = power_w*1e3
let logic_uw = logic_w*1e6
print power_mw logic_uw
.endc
.end
