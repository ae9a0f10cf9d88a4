* two MIM units, one two-finger transistor and a resistor, inside a parent
.subckt leaf a b
xc1 a b cap_cmim w=10u l=10u
xc2 a b cap_cmim w=10e-6 l=10e-6
xm1 a b a a sg13_hv_nmos w=4u l=0.5u ng=2 m=1
xr1 a b rppd w=0.5u l=20u
xw1 a 0 cparasitic c=10f
.ends leaf
.subckt parent a b
x1 a b leaf
x2 a b
+ leaf
.ends parent
