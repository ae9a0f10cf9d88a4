ALKIS noise: .noise of a detector in charge transfer and in auto-zero, of a DSE sampling capacitor and of the DSE
* reltol 3e-4 from the configuration. Against 3e-5, at tt on the same circuit, it moved no
* figure: the estimate read 1.65771 fF rms with both.
* rshunt hangs 1 Tohm on every node: the plates of the idle bank float at DC, and the
* operating point fails without it. It moves nothing in an AC or noise analysis.
.options rshunt=1e12
* An estimate: ngspice has no periodic noise analysis, so each sampled configuration is run as
* a stationary .noise from 10 kHz up, where correlated double sampling no longer cancels it, and
* alkis.figures folds the integrated figures into one frame and averages 25 frames (5 kHz).
.include ../spice/dse.spice
.include ../spice/decoupling.spice
.include ../build/xschem/ota_miller.spice
.include ../build/xschem/ota_buffer.spice
.include ../build/xschem/bias.spice
.include ../build/xschem/alkis_core.spice
.include electrodes.spice

.param sfb=0 sca=0 sco=1 ssn=1

* supply, reference, bias and the real agnd
vdd vdd 0 {vdd}
vrefsrc vref_s 0 {vref} ac 1
rrefsrc vref_s vref 1k
xbias vdd 0 ib1 ib2 ib3 ib4 ib5 ib6 bias
xagnd vdd 0 vref agnd ib5 ota_buffer
xdec agnd 0 decoupling_agnd

* CD1 on the electrodes at 2 pF, state set by the gate parameters, CD2 in reset off det
xcore vdd 0 agnd det ib1 ib2 gfb gca gco gsn vdd 0 vdd 0 out out out2 out2 cfa cfa2 alkis_core
xel exc det electrodes cx=2p
vexc exc 0 0
vfb gfb 0 {sfb*vdd}
vca gca 0 {sca*vdd}
vco gco 0 {sco*vdd}
vsn gsn 0 {ssn*vdd}
* 10 Gohm holds the DC point where Cf alone closes the loop
rdc out cfa 10G

* one DSE sampling capacitor tracking agnd through its three switches
xtrk agnd vdd trk 0 sg13_hv_nmos w=4u l=0.45u
xsel trk vdd pa 0 sg13_hv_nmos w=2u l=0.45u
xcs pa pb cap_cmim w=36.5u l=36.5u
xsmp agnd vdd pb 0 sg13_hv_nmos w=2u l=0.45u

* DSE transferring bank A, inputs on agnd
xdse vdd 0 agnd agnd agnd vout dao dao ib3 0 vdd 0 0 vdd 0 0 0 0 vdd 0 vdd 0
+ 0 0 0 0 0 0 0 0 dse
cload vout 0 10p
rdse dao xdse.ai 10G

.control
noise v(out) vrefsrc dec 20 10k 1g
let out_ct = onoise_total
print out_ct
alterparam sfb=1
alterparam sca=1
alterparam sco=0
alterparam ssn=1
reset
noise v(cfa) vrefsrc dec 20 10k 1g
let cfa_az = onoise_total
print cfa_az
noise v(pa,pb) vrefsrc dec 20 10k 1g
let cs_track = onoise_total
print cs_track
noise v(vout) vrefsrc dec 20 10k 1g
let vout_dse = onoise_total
print vout_dse
.endc
.end
