* differential-to-single-ended stage
* Two banks of four 2 pF sampling capacitors take alternate frames. Capacitors 1 and 2
* of a bank sample out2 in T1 and T2 and are transferred inverting, 3 and 4 sample out1
* in T3 and T4 and are transferred non-inverting, so vout - agnd = (Cs/CF) times the sum.
.subckt dse vdd vss agnd out1 out2 vout ao aof ibias dz outs outd cfz cfo trk1 trk2 trk3 trk4
+ sela selb tra trb smp1a smp2a smp3a smp4a smp1b smp2b smp3b smp4b
* The extra Miller capacitance follows cfo, so it is off in auto-zero. With it on there, the
* op-amp had not settled from the held result by the end of T4, and the stored offset
* followed that result.
xamp vdd vss agnd ai ao ibias cfo ota_miller

* offset storage, 10 pF in two units, bottom plates on the summing node
xcos1 ai sum cap_cmim w=57.68u l=57.68u
xcos2 ai sum cap_cmim w=57.68u l=57.68u

* auto-zero in T4: op-amp at unity gain, summing node on agnd
xaz1 aof dz ai vss sg13_hv_nmos w=2u l=0.45u
xaz2 agnd dz sum vss sg13_hv_nmos w=2u l=0.45u

* feedback capacitor CF = 4 Cs, four units, cleared in T4
xcf1 sum cfr cap_cmim w=36.5u l=36.5u
xcf2 sum cfr cap_cmim w=36.5u l=36.5u
xcf3 sum cfr cap_cmim w=36.5u l=36.5u
xcf4 sum cfr cap_cmim w=36.5u l=36.5u
xcfz agnd cfz cfr vss sg13_hv_nmos w=2u l=0.45u

* Four bank switches close onto the summing node at the start of T1 and take their
* channel charge from it. Dummies on the summing node open at the same boundary and give
* charge back. Their width nulls the change of the baseline with vdd, not the baseline
* itself: the bank switches, the dummies, the select switches of capacitors 1 and 2 and
* xaz1 leave charges that grow with the gate swing, and 1.27 um sets their sum's slope to
* zero. The part left over does not follow vdd and is cancelled by the bottom-plate
* switches of capacitors 1 and 2 below.
xdum1 sum cfz sum vss sg13_hv_nmos w=1.27u l=0.45u
xdum2 sum cfz sum vss sg13_hv_nmos w=1.27u l=0.45u
xdum3 sum cfz sum vss sg13_hv_nmos w=1.27u l=0.45u
xdum4 sum cfz sum vss sg13_hv_nmos w=1.27u l=0.45u
xcfo aof cfo cfr vss sg13_hv_nmos w=4u l=0.45u

* output switch, closed in T2 and T3 only
* vout takes the new result once the transfer of T1 has settled and holds it on its load
* through T4 and T1, while the op-amp is auto-zeroed and transfers the next bank. The dummy
* on vout, half the width and driven the other way, takes back most of the channel charge.
xout aof outs vout vss sg13_hv_nmos w=2u l=0.45u
xoutd vout outd vout vss sg13_hv_nmos w=1u l=0.45u

* hold capacitor, 20 pF in four units on agnd
* While the switch is open, agnd still settles from the DSE's own auto-zero and transfer, and
* vout must follow it, since the next stage reads vout - agnd.
xch1 vout agnd cap_cmim w=57.47u l=57.47u
xch2 vout agnd cap_cmim w=57.47u l=57.47u
xch3 vout agnd cap_cmim w=57.47u l=57.47u
xch4 vout agnd cap_cmim w=57.47u l=57.47u

* tracking, shared by the banks
xtrk1 out2 trk1 t1 vss sg13_hv_nmos w=4u l=0.45u
xtrk2 out2 trk2 t2 vss sg13_hv_nmos w=4u l=0.45u
xtrk3 out1 trk3 t3 vss sg13_hv_nmos w=4u l=0.45u
xtrk4 out1 trk4 t4 vss sg13_hv_nmos w=4u l=0.45u

* bank A
xc1a pa1a pb1a cap_cmim w=36.5u l=36.5u
xc2a pa2a pb2a cap_cmim w=36.5u l=36.5u
xc3a pa3a pb3a cap_cmim w=36.5u l=36.5u
xc4a pa4a pb4a cap_cmim w=36.5u l=36.5u
xsel1a t1 sela pa1a vss sg13_hv_nmos w=2u l=0.45u
xsel2a t2 sela pa2a vss sg13_hv_nmos w=2u l=0.45u
xsel3a t3 sela pa3a vss sg13_hv_nmos w=2u l=0.45u
xsel4a t4 sela pa4a vss sg13_hv_nmos w=2u l=0.45u
* Capacitors 1 and 2 hand the pedestal of their bottom-plate switch to the summing node
* with the sign opposite to 3 and 4. The critical group's slow fall makes that pedestal
* independent of vdd, so the wider switches of 1 and 2 (5.9 um against 2 um) cancel the
* fixed part of the summing node's charge without bringing back a supply term.
xsmp1a agnd smp1a pb1a vss sg13_hv_nmos w=5.9u l=0.45u
xsmp2a agnd smp2a pb2a vss sg13_hv_nmos w=5.9u l=0.45u
xsmp3a agnd smp3a pb3a vss sg13_hv_nmos w=2u l=0.45u
xsmp4a agnd smp4a pb4a vss sg13_hv_nmos w=2u l=0.45u
xtra1 sum tra pa1a vss sg13_hv_nmos w=2u l=0.45u
xtrb1 agnd tra pb1a vss sg13_hv_nmos w=2u l=0.45u
xtra2 sum tra pa2a vss sg13_hv_nmos w=2u l=0.45u
xtrb2 agnd tra pb2a vss sg13_hv_nmos w=2u l=0.45u
xtra3 agnd tra pa3a vss sg13_hv_nmos w=2u l=0.45u
xtrb3 sum tra pb3a vss sg13_hv_nmos w=2u l=0.45u
xtra4 agnd tra pa4a vss sg13_hv_nmos w=2u l=0.45u
xtrb4 sum tra pb4a vss sg13_hv_nmos w=2u l=0.45u

* bank B
xc1b pa1b pb1b cap_cmim w=36.5u l=36.5u
xc2b pa2b pb2b cap_cmim w=36.5u l=36.5u
xc3b pa3b pb3b cap_cmim w=36.5u l=36.5u
xc4b pa4b pb4b cap_cmim w=36.5u l=36.5u
xsel1b t1 selb pa1b vss sg13_hv_nmos w=2u l=0.45u
xsel2b t2 selb pa2b vss sg13_hv_nmos w=2u l=0.45u
xsel3b t3 selb pa3b vss sg13_hv_nmos w=2u l=0.45u
xsel4b t4 selb pa4b vss sg13_hv_nmos w=2u l=0.45u
xsmp1b agnd smp1b pb1b vss sg13_hv_nmos w=5.9u l=0.45u
xsmp2b agnd smp2b pb2b vss sg13_hv_nmos w=5.9u l=0.45u
xsmp3b agnd smp3b pb3b vss sg13_hv_nmos w=2u l=0.45u
xsmp4b agnd smp4b pb4b vss sg13_hv_nmos w=2u l=0.45u
xtba1 sum trb pa1b vss sg13_hv_nmos w=2u l=0.45u
xtbb1 agnd trb pb1b vss sg13_hv_nmos w=2u l=0.45u
xtba2 sum trb pa2b vss sg13_hv_nmos w=2u l=0.45u
xtbb2 agnd trb pb2b vss sg13_hv_nmos w=2u l=0.45u
xtba3 agnd trb pa3b vss sg13_hv_nmos w=2u l=0.45u
xtbb3 sum trb pb3b vss sg13_hv_nmos w=2u l=0.45u
xtba4 agnd trb pa4b vss sg13_hv_nmos w=2u l=0.45u
xtbb4 sum trb pb4b vss sg13_hv_nmos w=2u l=0.45u

* wire loads
xw1 sum vss cparasitic c=60f
xw2 ai vss cparasitic c=20f
xw3 ao vss cparasitic c=40f
xw4 cfr vss cparasitic c=20f
xw5 t1 vss cparasitic c=10f
xw6 t2 vss cparasitic c=10f
xw7 t3 vss cparasitic c=10f
xw8 t4 vss cparasitic c=10f
.ends dse
