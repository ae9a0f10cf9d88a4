* ALKIS front end
.subckt alkis_frontend vdd vddl vss vref phi1 phi2 rst_n exc det agnd vout
xseq vddl vss phi1 phi2 rst_n fb1 fb2 sn eh dz drive trk1 trk2 trk3 trk4 sel tra trb
+ smpa1 smpa2 smpa3 smpa4 smpb1 smpb2 smpb3 smpb4 sequencer

* critical group: slow fall from the edge
xlfb1 vddl vdd vss fb1 gfb1 level_shifter_critical_single
xlfb2 vddl vdd vss fb2 gfb2 level_shifter_critical_single
xldz vddl vdd vss dz gdz level_shifter_critical_single
xlout vddl vdd vss drive gout goutb level_shifter_critical
xlsa1 vddl vdd vss smpa1 gsa1 level_shifter_critical_single
xlsa2 vddl vdd vss smpa2 gsa2 level_shifter_critical_single
xlsa3 vddl vdd vss smpa3 gsa3 level_shifter_critical_single
xlsa4 vddl vdd vss smpa4 gsa4 level_shifter_critical_single
xlsb1 vddl vdd vss smpb1 gsb1 level_shifter_critical_single
xlsb2 vddl vdd vss smpb2 gsb2 level_shifter_critical_single
xlsb3 vddl vdd vss smpb3 gsb3 level_shifter_critical_single
xlsb4 vddl vdd vss smpb4 gsb4 level_shifter_critical_single

* opening and closing groups
* CD1's auto-zero pair shares the shifter of the DSE's T2 tracking switch, and CD2's pair
* that of the DSE's clear switches, because each pair has the same control.
xlaz1 vddl vdd vss trk2 gca1 gco1 level_shifter
xlaz2 vddl vdd vss dz gca2 gco2 level_shifter
xlsn vddl vdd vss sn gsn1 gsn2 level_shifter
xleh vddl vdd vss eh geh gel level_shifter
xlt1 vddl vdd vss trk1 gt1 level_shifter_single
xlt3 vddl vdd vss trk3 gt3 level_shifter_single
xlt4 vddl vdd vss trk4 gt4 level_shifter_single
xlsel vddl vdd vss sel gsela gselb level_shifter
xltra vddl vdd vss tra gtra level_shifter_single
xltrb vddl vdd vss trb gtrb level_shifter_single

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
xdse vdd vss agnd out1 out2 vout dao dao ib3 gdz gout goutb gca2 gco2 gt1 gca1 gt3 gt4 gsela gselb gtra gtrb
+ gsa1 gsa2 gsa3 gsa4 gsb1 gsb2 gsb3 gsb4 dse

* wire loads
xw1 det vss cparasitic c=200f
xw2 exc vss cparasitic c=200f
xw3 agnd vss cparasitic c=300f
xw6 agcd vss cparasitic c=300f
xw4 out1 vss cparasitic c=60f
xw5 out2 vss cparasitic c=60f
.ends alkis_frontend
