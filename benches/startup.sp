* bias start-up on a slow supply ramp
* reltol 3e-4 from the configuration. Against 3e-5, at tt on the same circuit, it moved no
* figure: the started current read 0.9999999 of nominal with both.

.include build/xschem/bias.spice
.include build/xschem/ota_miller.spice
.include build/xschem/ota_buffer.spice

* the ramp passes the start-up event, which wants the default Newton floors
.options method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6

* supply: 0 to vdd in 1 ms, then held (dc analyses use the dc value)
Vsup vdd 0 dc {vdd} pwl(0 0 1m {vdd})

Xdut vdd 0 iout1 iout2 iout3 iout4 iout5 iout6 bias

* the real mirror loads: each output feeds the ibias pin of its op-amp
vrefsrc vref_s 0 {vref}
rrefsrc vref_s vref 1k
Vsense1 iout1 pin1 0
Vsense2 iout2 pin2 0
Vsense3 iout3 pin3 0
Vsense4 iout4 pin4 0
Vsense5 iout5 pin5 0
Vsense6 iout6 pin6 0
Xcd1 vdd 0 vref out1 out1 pin1 vdd ota_miller
Xcd2 vdd 0 vref out2 out2 pin2 vdd ota_miller
Xdse vdd 0 vref out3 out3 pin3 vdd ota_miller
Xref vdd 0 vref out4 pin4 ota_buffer
Xagnd vdd 0 vref out5 pin5 ota_buffer
Xagcd vdd 0 vref out6 pin6 ota_buffer

* wanted operating point
* With the start-up broken, a plain op from the nodeset alone fails at ss_cold
* and ngspice falls back to a transient op that ends in the zero-current
* state. Ihelp therefore holds the core in the started state and a dc sweep
* walks it down to 0 A, so the last point is the wanted operating point.
* Ihelp stays at 0 A (open) during the ramp.
.nodeset v(xdut.vn)=0.7 v(xdut.vc)=1.5
Ihelp xdut.vp xdut.vc dc 0

.control
save i(Vsense1)

* sweep Ihelp to zero at full vdd
dc Ihelp 2u 0 -0.25u
let last = length(i(Vsense1)) - 1
let iwant = -i(Vsense1)[last]
set iwant_val = "$&iwant"
let iref_ua = iwant * 1e6
print iref_ua

* slow ramp, read 0.2 ms after the supply settles
alter Ihelp dc = 0
tran 2u 1.2m
meas tran iramp find i(Vsense1) at=1.2m
let iref_ratio = -iramp / $iwant_val
print iref_ratio
.endc

.end
