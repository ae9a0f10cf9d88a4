* source electrode switches, driven from the two outputs of one level shifter
.subckt excitation vss ref exc eh el
* 50 ohm on at a 1 V source
xeh ref eh exc vss sg13_hv_nmos w=40u l=0.45u ng=4
xel exc el vss vss sg13_hv_nmos w=20u l=0.45u ng=2
xw1 exc vss cparasitic c=60f
.ends excitation
