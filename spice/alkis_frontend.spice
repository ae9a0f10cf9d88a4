* ALKIS front end
.subckt alkis_frontend vdd vddl vss vref phi1 phi2 rst_n exc det agnd vout
xseq vddl vss phi1 phi2 rst_n fb1 fb2 az1 az2 sn eh dz drive trk1 trk2 trk3 trk4 sel tra trb
+ smpa1 smpa2 smpa3 smpa4 smpb1 smpb2 smpb3 smpb4 sequencer

* critical group: slow fall from the edge
xlfb1 vddl vdd vss fb1 gfb1 nfb1 level_shifter_critical
xlfb2 vddl vdd vss fb2 gfb2 nfb2 level_shifter_critical
xldz vddl vdd vss dz gdz ndz level_shifter_critical
xlout vddl vdd vss drive gout goutb level_shifter_critical
xlsa1 vddl vdd vss smpa1 gsa1 nsa1 level_shifter_critical
xlsa2 vddl vdd vss smpa2 gsa2 nsa2 level_shifter_critical
xlsa3 vddl vdd vss smpa3 gsa3 nsa3 level_shifter_critical
xlsa4 vddl vdd vss smpa4 gsa4 nsa4 level_shifter_critical
xlsb1 vddl vdd vss smpb1 gsb1 nsb1 level_shifter_critical
xlsb2 vddl vdd vss smpb2 gsb2 nsb2 level_shifter_critical
xlsb3 vddl vdd vss smpb3 gsb3 nsb3 level_shifter_critical
xlsb4 vddl vdd vss smpb4 gsb4 nsb4 level_shifter_critical

* opening and closing groups
xlaz1 vddl vdd vss az1 gca1 gco1 level_shifter
xlaz2 vddl vdd vss az2 gca2 gco2 level_shifter
xlsn vddl vdd vss sn gsn1 gsn2 level_shifter
xleh vddl vdd vss eh geh gel level_shifter
xlcf vddl vdd vss dz gcfz gcfo level_shifter
xlt1 vddl vdd vss trk1 gt1 nt1 level_shifter
xlt2 vddl vdd vss trk2 gt2 nt2 level_shifter
xlt3 vddl vdd vss trk3 gt3 nt3 level_shifter
xlt4 vddl vdd vss trk4 gt4 nt4 level_shifter
xlsel vddl vdd vss sel gsela gselb level_shifter
xltra vddl vdd vss tra gtra ntra level_shifter
xltrb vddl vdd vss trb gtrb ntrb level_shifter

* bias and buffers
* The DSE kicks its ground with up to 0.5 pC at the start of each phase, and the
* detectors turn any change of their ground into charge on the 150 pF stray, so each
* side gets a ground buffer of its own. agnd, the DSE's and the output's reference,
* carries 100 pF and the detectors' ground agcd 50 pF.
xbias vdd vss ib1 ib2 ib3 ib4 ib5 ib6 bias
xref vdd vss vref ref ib4 ota_buffer
xagnd vdd vss vref agnd ib5 ota_buffer
xagcd vdd vss vref agcd ib6 ota_buffer
xdec agnd vss decoupling_agnd
xdeccd agcd vss decoupling_agcd

* signal path
xexc vss ref exc geh gel excitation
* the drawn core: both detectors and the feedback pair, each output joined to its feedback side
xcore vdd vss agcd det ib1 ib2 gfb1 gca1 gco1 gsn1 gfb2 gca2 gco2 gsn2 out1 out1 out2 out2 cfa1 cfa2 alkis_core
xdse vdd vss agnd out1 out2 vout dao dao ib3 gdz gout goutb gcfz gcfo gt1 gt2 gt3 gt4 gsela gselb gtra gtrb
+ gsa1 gsa2 gsa3 gsa4 gsb1 gsb2 gsb3 gsb4 dse

* wire loads
xw1 det vss cparasitic c=200f
xw2 exc vss cparasitic c=200f
xw3 agnd vss cparasitic c=300f
xw6 agcd vss cparasitic c=300f
xw4 out1 vss cparasitic c=60f
xw5 out2 vss cparasitic c=60f
.ends alkis_frontend
