ALKIS transfer: vout at Cx = 0, 0.5, 1, 1.5 and 2 pF from rst_n, both DSE banks
* reltol 3e-4 from the configuration. Against 3e-5, at tt on the same circuit, it moved the
* sensitivity by 0.027 % (limit 2 %) and the linearity by 0.0055 % of full scale (limit 0.2 %).
.include frontend.spice
.include stimulus.spice

.control
* should gmin and source stepping fail, the operating point comes from 20 us of
* transient with the sources held, in 10 ns steps
optran 1 1 1 10n 20u 0
save v(vout) v(agnd) v(cref) v(cref_lo)
let step = 0
foreach value 0 0.5p 1p 1.5p 2p
  alterparam cx=$value
  reset
  tran 20n 12u 0 20n
  let vdiff = v(vout) - v(agnd)
  meas tran vstep{$&step}_a find vdiff at=7.99u
  meas tran vstep{$&step}_b find vdiff at=11.99u
  let step = step + 1
end
let cref16_across = v(cref) - v(cref_lo)
meas tran cref16_vs find v(cref_lo) at=0.9u
meas tran cref16_vc find cref16_across at=0.9u
.endc
.end
