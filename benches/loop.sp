ALKIS loop: phase margin of the four loops of each detector of the core, Tian's double injection at the op-amp output
* reltol 3e-4 from the configuration. Against 3e-5, at tt on the same circuit, it moved no
* figure: the least phase margin read 65.9612 degrees with both.
.include ../build/xschem/alkis_core.spice
.include ../build/xschem/ota_buffer.spice
.include ../build/xschem/bias.spice
.include ../spice/decoupling.spice
.include electrodes.spice

* gates of the detector under test (k = 1 or 2); the other one sits in reset, off det
.param k=1 sfb=1 sca=0 sco=1 ssn=0

* supply, reference, bias and the real agnd
vdd vdd 0 {vdd}
vrefsrc vref_s 0 {vref}
rrefsrc vref_s vref 1k
xbias vdd 0 ib1 ib2 ib3 ib4 ib5 ib6 bias
xagnd vdd 0 vref agnd ib6 ota_buffer
xdec agnd 0 decoupling_agcd

* both detectors with the feedback pair, on the electrodes
xcore vdd 0 agnd det ib1 ib2 gfb1 gca1 gco1 gsn1 gfb2 gca2 gco2 gsn2 amp1 fbk1 amp2 fbk2 cfa1 cfa2 alkis_core
xel exc det electrodes cx=2p
vexc exc 0 0

* tracking path of the DSE on each output: switches on, one sampling capacitor to agnd
xtrk1 amp1 vdd trk1 0 sg13_hv_nmos w=4u l=0.45u
xsel1 trk1 vdd pa1 0 sg13_hv_nmos w=2u l=0.45u
xcs1 pa1 pb1 cap_cmim w=36.5u l=36.5u
xsmp1 agnd vdd pb1 0 sg13_hv_nmos w=2u l=0.45u
xtrk2 amp2 vdd trk2 0 sg13_hv_nmos w=4u l=0.45u
xsel2 trk2 vdd pa2 0 sg13_hv_nmos w=2u l=0.45u
xcs2 pa2 pb2 cap_cmim w=36.5u l=36.5u
xsmp2 agnd vdd pb2 0 sg13_hv_nmos w=2u l=0.45u

* switch gates
vfb1 gfb1 0 {((2 - k)*sfb + (k - 1)*1)*vdd}
vca1 gca1 0 {((2 - k)*sca + (k - 1)*0)*vdd}
vco1 gco1 0 {((2 - k)*sco + (k - 1)*1)*vdd}
vsn1 gsn1 0 {((2 - k)*ssn + (k - 1)*0)*vdd}
vfb2 gfb2 0 {((k - 1)*sfb + (2 - k)*1)*vdd}
vca2 gca2 0 {((k - 1)*sca + (2 - k)*0)*vdd}
vco2 gco2 0 {((k - 1)*sco + (2 - k)*1)*vdd}
vsn2 gsn2 0 {((k - 1)*ssn + (2 - k)*0)*vdd}

* probes: vi in series from each op-amp output to its feedback side, ii into the output
vi1 fbk1 amp1 dc 0 ac 0
ii1 0 amp1 dc 0 ac 0
vi2 fbk2 amp2 dc 0 ac 0
ii2 0 amp2 dc 0 ac 0
* 10 Gohm holds the DC point where Cf alone closes the loop. Its pole is near 1 Hz, and it
* must stay far below the 1 Tohm that the simulator hangs on every node.
rdc1 fbk1 cfa1 10G
rdc2 fbk2 cfa2 10G
* Where Cf alone closes the loop, the operating point also has a state with the output on vdd
* and the summing node near 0.2 V, which ngspice found at ss, 3.0 V, -40 C with bcs passives.
.nodeset v(amp1)=1 v(fbk1)=1 v(cfa1)=1 v(amp2)=1 v(fbk2)=1 v(cfa2)=1 v(det)=1

.control
foreach detector 1 2
  alterparam k=$detector
  let state = 0
  foreach name reset az ct hold
    if state = 0
      alterparam sfb=1
      alterparam sca=0
      alterparam sco=1
      alterparam ssn=0
    end
    if state = 1
      alterparam sfb=1
      alterparam sca=1
      alterparam sco=0
      alterparam ssn=1
    end
    if state = 2
      alterparam sfb=0
      alterparam sca=0
      alterparam sco=1
      alterparam ssn=1
    end
    if state = 3
      alterparam sfb=0
      alterparam sca=0
      alterparam sco=1
      alterparam ssn=0
    end
    let state = state + 1
    reset
    alter vi$detector acmag=1
    alter ii$detector acmag=0
    ac dec 20 10 1g
    set first = $curplot
    alter vi$detector acmag=0
    alter ii$detector acmag=1
    ac dec 20 10 1g
    let tv = -{$first}.v(amp{$detector})/{$first}.v(fbk{$detector})
    let iv = vi{$detector}#branch
    * iv flows from the load side into amp, so the load takes -iv and the driver 1 + iv
    let ti = -(1 + iv)/iv
    let loopgain = (tv*ti - 1)/(tv + ti + 2)
    let loopdb = db(loopgain)
    let loopdeg = 180/pi*cph(loopgain)
    meas ac fc_cd{$detector}_$name when loopdb=0 fall=1
    meas ac phase_cd{$detector}_$name find loopdeg at=fc_cd{$detector}_$name
    let pm_loop_cd{$detector}_$name = 180 + phase_cd{$detector}_$name
    print pm_loop_cd{$detector}_$name
    alter ii$detector acmag=0
  end
end
.endc
.end
