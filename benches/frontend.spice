* the whole front end on its electrodes, for the full-circuit benches; the supplies and
* clocks come from stimulus.spice or the bench itself
* rshunt hangs 1 Tohm on every node, because the operating point of the whole circuit
* fails without it. The settling bench read the same to 0.01% with and without it.
.options rshunt=1e12
* KLU as the linear solver: one baseline sample at tt took 64 CPU-s against 82 CPU-s with
* Sparse 1.3, and read vout at Cx = 0 within 0.2 uV. KLU breaks .noise, which no bench that
* includes this file runs.
.options klu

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

* every level shifter in its safe state, control high (fb1, fb2, dz, drive, smpa, smpb, tra,
* trb) or low (trk, sn, eh, sel), the levels that the cells' latches and stages take from it.
* Without these, 7 of 16 baseline samples at tt lost gmin and source stepping and took the
* transient fallback, about 50 CPU-s more a run; with them, samples 1 to 4, two of those
* seven among them, converged by dynamic gmin stepping.
.nodeset v(xdut.xlfb1.x)={vdd} v(xdut.xlfb1.xb)=0 v(xdut.xlfb1.ga)=0 v(xdut.gfb1)={vdd}
.nodeset v(xdut.xlfb2.x)={vdd} v(xdut.xlfb2.xb)=0 v(xdut.xlfb2.ga)=0 v(xdut.gfb2)={vdd}
.nodeset v(xdut.xldz.x)={vdd} v(xdut.xldz.xb)=0 v(xdut.xldz.ga)=0 v(xdut.gdz)={vdd}
.nodeset v(xdut.xlout.x)={vdd} v(xdut.xlout.xb)=0 v(xdut.xlout.ga)=0 v(xdut.xlout.gb)={vdd} v(xdut.gout)={vdd} v(xdut.goutb)=0
.nodeset v(xdut.xlsa1.x)={vdd} v(xdut.xlsa1.xb)=0 v(xdut.xlsa1.ga)=0 v(xdut.gsa1)={vdd}
.nodeset v(xdut.xlsa2.x)={vdd} v(xdut.xlsa2.xb)=0 v(xdut.xlsa2.ga)=0 v(xdut.gsa2)={vdd}
.nodeset v(xdut.xlsa3.x)={vdd} v(xdut.xlsa3.xb)=0 v(xdut.xlsa3.ga)=0 v(xdut.gsa3)={vdd}
.nodeset v(xdut.xlsa4.x)={vdd} v(xdut.xlsa4.xb)=0 v(xdut.xlsa4.ga)=0 v(xdut.gsa4)={vdd}
.nodeset v(xdut.xlsb1.x)={vdd} v(xdut.xlsb1.xb)=0 v(xdut.xlsb1.ga)=0 v(xdut.gsb1)={vdd}
.nodeset v(xdut.xlsb2.x)={vdd} v(xdut.xlsb2.xb)=0 v(xdut.xlsb2.ga)=0 v(xdut.gsb2)={vdd}
.nodeset v(xdut.xlsb3.x)={vdd} v(xdut.xlsb3.xb)=0 v(xdut.xlsb3.ga)=0 v(xdut.gsb3)={vdd}
.nodeset v(xdut.xlsb4.x)={vdd} v(xdut.xlsb4.xb)=0 v(xdut.xlsb4.ga)=0 v(xdut.gsb4)={vdd}
.nodeset v(xdut.xlaz1.x)=0 v(xdut.xlaz1.xb)={vdd} v(xdut.xlaz1.ya)={vdd} v(xdut.xlaz1.yb)=0 v(xdut.gca1)=0 v(xdut.gco1)={vdd}
.nodeset v(xdut.xlaz2.x)={vdd} v(xdut.xlaz2.xb)=0 v(xdut.xlaz2.ya)=0 v(xdut.xlaz2.yb)={vdd} v(xdut.gca2)={vdd} v(xdut.gco2)=0
.nodeset v(xdut.xlsn.x)=0 v(xdut.xlsn.xb)={vdd} v(xdut.xlsn.ya)={vdd} v(xdut.xlsn.yb)=0 v(xdut.gsn1)=0 v(xdut.gsn2)={vdd}
.nodeset v(xdut.xleh.x)=0 v(xdut.xleh.xb)={vdd} v(xdut.xleh.ya)={vdd} v(xdut.xleh.yb)=0 v(xdut.geh)=0 v(xdut.gel)={vdd}
.nodeset v(xdut.xlt1.x)=0 v(xdut.xlt1.xb)={vdd} v(xdut.xlt1.ya)={vdd} v(xdut.gt1)=0
.nodeset v(xdut.xlt3.x)=0 v(xdut.xlt3.xb)={vdd} v(xdut.xlt3.ya)={vdd} v(xdut.gt3)=0
.nodeset v(xdut.xlt4.x)=0 v(xdut.xlt4.xb)={vdd} v(xdut.xlt4.ya)={vdd} v(xdut.gt4)=0
.nodeset v(xdut.xlsel.x)=0 v(xdut.xlsel.xb)={vdd} v(xdut.xlsel.ya)={vdd} v(xdut.xlsel.yb)=0 v(xdut.gsela)=0 v(xdut.gselb)={vdd}
.nodeset v(xdut.xltra.x)={vdd} v(xdut.xltra.xb)=0 v(xdut.xltra.ya)=0 v(xdut.gtra)={vdd}
.nodeset v(xdut.xltrb.x)={vdd} v(xdut.xltrb.xb)=0 v(xdut.xltrb.ya)=0 v(xdut.gtrb)={vdd}

xdut vdd vddl 0 vref phi1 phi2 rst_n exc det agnd vout alkis_frontend
xel exc dete electrodes cx={cx}
* det current, read by the power-up bench
vdet dete det 0
cload vout 0 10p
* the next stage's input leakage, which gives vout a DC point while the output switch is open
rload vout 0 1T
