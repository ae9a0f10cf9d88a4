* the whole front end on its electrodes, for the full-circuit benches; the supplies and
* clocks come from stimulus.spice or the bench itself
* rshunt hangs 1 Tohm on every node, because the operating point of the whole circuit
* fails without it. The settling bench read the same to 0.01% with and without it.
.options rshunt=1e12

.include ../spice/alkis_frontend.spice
.include ../spice/excitation.spice
.include ../spice/dse.spice
.include ../spice/decoupling.spice
.include ../build/sequencer.spice
.include ../build/xschem/ota_miller.spice
.include ../build/xschem/ota_buffer.spice
.include ../build/xschem/bias.spice
.include ../build/xschem/level_shifter.spice
.include ../build/xschem/level_shifter_critical.spice
.include ../build/xschem/level_shifter_single.spice
.include ../build/xschem/level_shifter_critical_single.spice
.include ../build/xschem/alkis_core.spice
.include electrodes.spice

.param cx=0
* the bias core's started state, which the startup bench shows a slow ramp reaches
.nodeset v(xdut.xbias.vn)=0.714 v(xdut.xbias.vc)=1.533 v(xdut.xbias.vp)=2.268

* the signal path at the analog ground
* Without these, gmin and source stepping fail at ss_cold and the operating point comes from
* the transient fallback, which takes about 90 s. With them, gmin stepping converges there in
* about 17 s, and vout at the ends of T3 of frames 1 to 5, at 0 and 2 pF, read the same within
* 0.1 uV. At tt they add one Newton iteration to the operating point, and at ff_hot they save 53.
.nodeset v(agnd)={vref} v(xdut.agcd)={vref} v(xdut.ref)={vref} v(det)={vref} v(vout)={vref}
.nodeset v(xdut.out1)={vref} v(xdut.out2)={vref} v(xdut.cfa1)={vref} v(xdut.cfa2)={vref}
.nodeset v(xdut.dao)={vref} v(xdut.xdse.ai)={vref} v(xdut.xdse.sum)={vref} v(xdut.xdse.cfr)={vref}
.nodeset v(xdut.xdse.t1)={vref} v(xdut.xdse.t2)={vref} v(xdut.xdse.t3)={vref} v(xdut.xdse.t4)={vref}
.nodeset v(xdut.xdse.pa1a)={vref} v(xdut.xdse.pa2a)={vref} v(xdut.xdse.pa3a)={vref} v(xdut.xdse.pa4a)={vref}
.nodeset v(xdut.xdse.pb1a)={vref} v(xdut.xdse.pb2a)={vref} v(xdut.xdse.pb3a)={vref} v(xdut.xdse.pb4a)={vref}
.nodeset v(xdut.xdse.pa1b)={vref} v(xdut.xdse.pa2b)={vref} v(xdut.xdse.pa3b)={vref} v(xdut.xdse.pa4b)={vref}
.nodeset v(xdut.xdse.pb1b)={vref} v(xdut.xdse.pb2b)={vref} v(xdut.xdse.pb3b)={vref} v(xdut.xdse.pb4b)={vref}

xdut vdd vddl 0 vref phi1 phi2 rst_n exc det agnd vout alkis_frontend
xel exc dete electrodes cx={cx}
* det current, read by the power-up bench
vdet dete det 0
cload vout 0 10p
* the next stage's input leakage, which gives vout a DC point while the output switch is open
rload vout 0 1T
