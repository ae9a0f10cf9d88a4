ALKIS drift: baseline at Cx = 0 at -40, 27 and 105 C, both DSE banks
* reltol 1e-4, tighter than the configuration's 3e-4: against 3e-5, at tt on the same
* circuit, 3e-4 moved the drift by up to 0.68 fF over the nominal run and four mismatch
* draws, more than a tenth of the 3 fF limit, and 1e-4 by up to 0.18 fF (0.68 against 0.60 fF
* nominal).
.include frontend.spice
.include stimulus.spice

.control
* should gmin and source stepping fail, the operating point comes from 20 us of
* transient with the sources held, in 10 ns steps
optran 1 1 1 10n 20u 0
option reltol=1e-4
save v(vout) v(agnd)
let step = 0
foreach celsius -40 27 105
  option temp=$celsius
  tran 20n 12u 0 20n
  let vdiff = v(vout) - v(agnd)
  meas tran vtemp{$&step}_a find vdiff at=7.99u
  meas tran vtemp{$&step}_b find vdiff at=11.99u
  let step = step + 1
end
.endc
.end
