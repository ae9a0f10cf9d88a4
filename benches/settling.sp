ALKIS settling: detector outputs at the end of each phase of frame 2, 1 us phases against 10 us phases, Cx = 2 pF
* reltol 3e-4 from the configuration. Against 3e-5, at tt on the same circuit, it moved
* settle_err_pct by 0.0016 % (limit 0.1 %).
.include frontend.spice
.include stimulus.spice
.param cx=2p

.control
* should gmin and source stepping fail, the operating point comes from 20 us of
* transient with the sources held, in 10 ns steps
optran 1 1 1 10n 20u 0
save v(xdut.out1) v(xdut.out2)
tran 20n 9u 0 20n
foreach place 1 2 3 4
  let at = 5u + $place*1u - 10n
  meas tran fast_out1_t{$place} find v(xdut.out1) at=$&at
  meas tran fast_out2_t{$place} find v(xdut.out2) at=$&at
end
alterparam tphase=10u
reset
tran 100n 90u 0 100n
foreach place 1 2 3 4
  let at = 50u + $place*10u - 10n
  meas tran slow_out1_t{$place} find v(xdut.out1) at=$&at
  meas tran slow_out2_t{$place} find v(xdut.out2) at=$&at
end
.endc
.end
