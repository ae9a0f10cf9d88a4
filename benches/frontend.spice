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

xdut vdd vddl 0 vref phi1 phi2 rst_n exc det agnd vout alkis_frontend
xel exc dete electrodes cx={cx}
* det current, read by the power-up bench
vdet dete det 0
cload vout 0 10p
* the next stage's input leakage, which gives vout a DC point while the output switch is open
rload vout 0 1T
