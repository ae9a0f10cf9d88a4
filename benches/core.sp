ALKIS core: the span of both detectors at Cx = 0 and 2 pF from rst_n, two frames, gates from the bench
* reltol 3e-4 from the configuration. Against 3e-5, at tt on the same circuit, it moved the
* sensitivity by 0.0055 % (limit 2 %).
* The core's gates follow the sequencer's table with the shifters' edges (core_gates.spice),
* each output drives the DSE's sampling path of its phases, and exc comes from the REF buffer
* through S_EH and S_EL as in the front end. The figure is the DSE's sum of the four samples of
* a frame, read on out1 and out2 at the end of each phase.
.options rshunt=1e12
* KLU as the linear solver, as in frontend.spice
.options klu
.include ../build/xschem/alkis_core.spice
.include ../build/xschem/ota_buffer.spice
.include ../build/xschem/bias.spice
.include ../spice/excitation.spice
.include ../spice/decoupling.spice
.include electrodes.spice
.include cref16.spice
.include core_gates.spice

.param cx=0
.nodeset v(xbias.vn)=0.714 v(xbias.vc)=1.533 v(xbias.vp)=2.268

* supply, reference, bias and the three buffers
vdd vdd 0 {vdd}
vrefsrc vref_s 0 {vref}
rrefsrc vref_s vref 1k
xbias vdd 0 ib1 ib2 ib3 ib4 ib5 ib6 bias
xref vdd 0 vref ref ib4 ota_buffer
xagnd vdd 0 vref agnd ib5 ota_buffer
xagcd vdd 0 vref agcd ib6 ota_buffer
xdec agnd 0 decoupling_agnd
xdeccd agcd 0 decoupling_agcd

* excitation and electrodes
xexc 0 ref exc geh gel excitation
xel exc det electrodes cx={cx}

* the drawn core, each output joined to its feedback side
xcore vdd 0 agcd det ib1 ib2 gfb1 gca1 gco1 gsn1 gfb2 gca2 gco2 gsn2 out1 out1 out2 out2 cfa1 cfa2 alkis_core

* DSE sampling paths: out2 in T1 and T2, out1 in T3 and T4
xtrk1 out2 gtrk1 t1 0 sg13_hv_nmos w=4u l=0.45u
xsel1 t1 vdd pa1 0 sg13_hv_nmos w=2u l=0.45u
xcs1 pa1 pb1 cap_cmim w=36.5u l=36.5u
xsmp1 agnd gsmp1 pb1 0 sg13_hv_nmos w=2u l=0.45u
xclr1 agnd gclr1 pa1 0 sg13_hv_nmos w=2u l=0.45u
xtrk2 out2 gtrk2 t2 0 sg13_hv_nmos w=4u l=0.45u
xsel2 t2 vdd pa2 0 sg13_hv_nmos w=2u l=0.45u
xcs2 pa2 pb2 cap_cmim w=36.5u l=36.5u
xsmp2 agnd gsmp2 pb2 0 sg13_hv_nmos w=2u l=0.45u
xclr2 agnd gclr2 pa2 0 sg13_hv_nmos w=2u l=0.45u
xtrk3 out1 gtrk3 t3 0 sg13_hv_nmos w=4u l=0.45u
xsel3 t3 vdd pa3 0 sg13_hv_nmos w=2u l=0.45u
xcs3 pa3 pb3 cap_cmim w=36.5u l=36.5u
xsmp3 agnd gsmp3 pb3 0 sg13_hv_nmos w=2u l=0.45u
xclr3 agnd gclr3 pa3 0 sg13_hv_nmos w=2u l=0.45u
xtrk4 out1 gtrk4 t4 0 sg13_hv_nmos w=4u l=0.45u
xsel4 t4 vdd pa4 0 sg13_hv_nmos w=2u l=0.45u
xcs4 pa4 pb4 cap_cmim w=36.5u l=36.5u
xsmp4 agnd gsmp4 pb4 0 sg13_hv_nmos w=2u l=0.45u
xclr4 agnd gclr4 pa4 0 sg13_hv_nmos w=2u l=0.45u

* wire loads of the front end
xw1 det 0 cparasitic c=200f
xw2 exc 0 cparasitic c=200f
xw3 agnd 0 cparasitic c=300f
xw4 agcd 0 cparasitic c=300f
xw5 out1 0 cparasitic c=60f
xw6 out2 0 cparasitic c=60f

.control
* where gmin and source stepping fail (ss_cold), the operating point comes from 20 us of
* transient with the sources held, in 10 ns steps
optran 1 1 1 10n 20u 0
save v(out1) v(out2) v(cref) v(cref_lo)
let step = 0
foreach value 0 2p
  alterparam cx=$value
  reset
  tran 20n 9u 0 20n
  foreach frame 1 2
    let start = 4u*$frame - 3u
    let at = start + 0.99u
    meas tran out2_ct_f{$frame}_cx{$&step} find v(out2) at=$&at
    let at = start + 1.99u
    meas tran out2_hold_f{$frame}_cx{$&step} find v(out2) at=$&at
    let at = start + 2.99u
    meas tran out1_ct_f{$frame}_cx{$&step} find v(out1) at=$&at
    let at = start + 3.99u
    meas tran out1_hold_f{$frame}_cx{$&step} find v(out1) at=$&at
  end
  let step = step + 2
end
let cref16_across = v(cref) - v(cref_lo)
meas tran cref16_vs find v(cref_lo) at=0.9u
meas tran cref16_vc find cref16_across at=0.9u
.endc
.end
