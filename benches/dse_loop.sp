ALKIS dse_loop: phase margin of the DSE op-amp in transfer and in auto-zero, Tian's double injection at its output
* reltol 3e-4 from the configuration. Against 3e-5, at tt on the same circuit, it moved no
* figure: the least phase margin read 60.3190 degrees with both.
* rshunt hangs 1 Tohm on every node: the plates of the idle bank float at DC, and the
* operating point fails without it. It moves nothing in an AC or noise analysis.
.options rshunt=1e12
.include ../spice/dse.spice
.include ../spice/decoupling.spice
.include ../build/xschem/ota_miller.spice
.include ../build/xschem/ota_buffer.spice
.include ../build/xschem/bias.spice

.param az=0

* supply, reference, bias and the real agnd
vdd vdd 0 {vdd}
vrefsrc vref_s 0 {vref}
rrefsrc vref_s vref 1k
xbias vdd 0 ib1 ib2 ib3 ib4 ib5 ib6 bias
xagnd vdd 0 vref agnd ib5 ota_buffer
xdec agnd 0 decoupling_agnd

* detector outputs held at agnd, vout on its load
xdse vdd 0 agnd agnd agnd vout amp fbk ib3 gdz gdzo gdz gcfz gcfo 0 0 0 0 gon 0 gtra 0
+ 0 0 0 0 0 0 0 0 dse
cload vout 0 10p

* bank A on the summing node in transfer; auto-zero in the other state
vdz gdz 0 {az*vdd}
vdzo gdzo 0 {(1-az)*vdd}
vcfz gcfz 0 {az*vdd}
vcfo gcfo 0 {(1-az)*vdd}
vtra gtra 0 {(1-az)*vdd}
von gon 0 {vdd}

* probe: vi in series from the op-amp output to its feedback, ii into the output
vi fbk amp dc 0 ac 0
ii 0 amp dc 0 ac 0
* 10 Gohm holds the DC point where capacitors alone close the loop. Its pole is near 1 Hz,
* and it must stay far below the 1 Tohm that the simulator hangs on every node.
rdc fbk xdse.ai 10G

.control
let k = 0
foreach state transfer az
  if k = 1
    alterparam az=1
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
  * iv flows from the load side into amp, so the load takes -iv and the driver 1 + iv
  let ti = -(1 + iv)/iv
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
