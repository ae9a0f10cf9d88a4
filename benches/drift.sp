ALKIS drift: baseline at Cx = 0 at -40, 27 and 105 C, both DSE banks
.include frontend.spice
.include stimulus.spice

.control
* should gmin and source stepping fail, the operating point comes from 20 us of
* transient with the sources held, in 10 ns steps
optran 1 1 1 10n 20u 0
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
