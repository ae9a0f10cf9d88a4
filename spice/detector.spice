* capacitance detector
* cfa and cfb are the top and bottom plates of its half of cf_pair. The op-amp drives out
* and the feedback switches hang on outf. The two are joined one level up, and the loop
* bench breaks the loop between them.
.subckt detector vdd vss agnd det out outf ibias fb ca co sn cfa cfb
xamp vdd vss agnd cfa out ibias cz ota_miller

* det on the summing node in auto-zero and charge transfer, 50 ohm
xsn det sn cfa vss sg13_hv_nmos w=40u l=0.45u ng=4

* unity gain in reset and auto-zero, R_az 150 ohm
xfb outf fb cfa vss sg13_hv_nmos w=14u l=0.45u ng=2

* Cf output plate on out, or on agnd in auto-zero
xco outf co cfb vss sg13_hv_nmos w=20u l=0.45u ng=2
xca agnd ca cfb vss sg13_hv_nmos w=10u l=0.45u ng=1

* small Miller capacitance only in charge transfer (co and sn both on)
xczp1 cz co vdd vdd sg13_hv_pmos w=1u l=0.45u
xczp2 cz sn vdd vdd sg13_hv_pmos w=1u l=0.45u
xczn1 cz co czm vss sg13_hv_nmos w=1u l=0.45u
xczn2 czm sn vss vss sg13_hv_nmos w=1u l=0.45u

* wire loads
xw1 cfa vss cparasitic c=40f
xw2 cfb vss cparasitic c=40f
xw3 out vss cparasitic c=60f
.ends detector
