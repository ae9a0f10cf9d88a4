ALKIS loop: phase margin of the four detector loops, Tian's double injection at the op-amp output
.include ../spice/detector.spice
.include ../build/xschem/ota_miller.spice
.include ../build/xschem/ota_buffer.spice
.include ../build/xschem/bias.spice
.include ../build/xschem/cf_pair.spice
.include electrodes.spice

.param sfb=1 sca=0 sco=1 ssn=0

* supply, reference, bias and the real agnd
vdd vdd 0 {vdd}
vrefsrc vref_s 0 {vref}
rrefsrc vref_s vref 1k
xbias vdd 0 ib1 ib2 ib3 ib4 ib5 ib6 bias
xagnd vdd 0 vref agnd ib6 ota_buffer
xdec agnd 0 cap_cmim w=182.6u l=182.6u

* detector with its half of the feedback pair, on the electrodes
xcd vdd 0 agnd det amp fbk ib1 gfb gca gco gsn cfa cfb detector
xcf cfa cfb cfa2 cfb2 cf_pair
rcf2 cfa2 cfb2 1k
xel exc det electrodes cx=2p
vexc exc 0 0

* tracking path of the DSE on out: switches on, one sampling capacitor to agnd
xtrk amp vdd trk 0 sg13_hv_nmos w=4u l=0.45u
xsel trk vdd pa 0 sg13_hv_nmos w=2u l=0.45u
xcs pa pb cap_cmim w=36.5u l=36.5u
xsmp agnd vdd pb 0 sg13_hv_nmos w=2u l=0.45u

* switch gates for each loop
vfb gfb 0 {sfb*vdd}
vca gca 0 {sca*vdd}
vco gco 0 {sco*vdd}
vsn gsn 0 {ssn*vdd}

* probe: vi in series from the op-amp output to its feedback, ii into the output
vi fbk amp dc 0 ac 0
ii 0 amp dc 0 ac 0
* 10 Gohm holds the DC point where Cf alone closes the loop. Its pole is near 1 Hz, and it
* must stay far below the 1 Tohm that the simulator hangs on every node.
rdc fbk cfa 10G

.control
let k = 0
foreach state reset az ct hold
  if k = 0
    alterparam sfb=1
    alterparam sca=0
    alterparam sco=1
    alterparam ssn=0
  end
  if k = 1
    alterparam sfb=1
    alterparam sca=1
    alterparam sco=0
    alterparam ssn=1
  end
  if k = 2
    alterparam sfb=0
    alterparam sca=0
    alterparam sco=1
    alterparam ssn=1
  end
  if k = 3
    alterparam sfb=0
    alterparam sca=0
    alterparam sco=1
    alterparam ssn=0
  end
  let k = k + 1
  reset
  alter vi acmag=1
  alter ii acmag=0
  ac dec 20 10 1g
  set first = $curplot
  alter vi acmag=0
  alter ii acmag=1
  ac dec 20 10 1g
  let tv = -{$first}.v(amp)/{$first}.v(fbk)
  let iv = vi#branch
  let ti = (1 + iv)/iv
  let loopgain = (tv*ti - 1)/(tv + ti + 2)
  let loopdb = db(loopgain)
  let loopdeg = 180/pi*cph(loopgain)
  meas ac fc_$state when loopdb=0 fall=1
  meas ac phase_$state find loopdeg at=fc_$state
  let pm_loop_$state = 180 + phase_$state
  print pm_loop_$state
end
.endc
.end
