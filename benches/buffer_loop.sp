* buffer_loop: stability and electrode settling of the REF and AGND buffers
* The deck's own reltol 1e-4 follows the configuration's. Against 3e-5 in the configuration, at
* tt, the margins read 75.2095 and 72.1333 degrees with both.
.include build/xschem/ota_buffer.spice
.include build/xschem/bias.spice
.options method=gear reltol=1e-4

* Each case has a bias block of its own, the REF copies on iout4 and the AGND copies on iout5.

* REF buffer, no load
vdd_ref_open vdd_ref_open 0 {vdd}
vin_ref_open src_ref_open 0 dc {vref} ac 1
rin_ref_open src_ref_open in_ref_open 1k
xbias_ref_open vdd_ref_open 0 nc1_ref_open nc2_ref_open nc3_ref_open ib_ref_open nc5_ref_open nc6_ref_open bias
xref_open vdd_ref_open 0 in_ref_open out_ref_open ib_ref_open ota_buffer

* REF buffer on the source electrode
* S_EH is closed in T1 and T2, S_EL in T3 and T4, with 10 ns between them.
* The frame starts with S_EH closed, so the AC run sees the electrode load.
* The switches are transistors because an ngspice sw element stays open in AC.
vdd_ref_exc vdd_ref_exc 0 {vdd}
vin_ref_exc src_ref_exc 0 dc {vref} ac 1
rin_ref_exc src_ref_exc in_ref_exc 1k
xbias_ref_exc vdd_ref_exc 0 nc1_ref_exc nc2_ref_exc nc3_ref_exc ib_ref_exc nc5_ref_exc nc6_ref_exc bias
xref_exc vdd_ref_exc 0 in_ref_exc out_ref_exc ib_ref_exc ota_buffer
veh phase_eh 0 pulse({vdd} 0 1.99u 2n 2n 2.006u 4u)
vel phase_el 0 pulse(0 {vdd} 2u 2n 2n 1.986u 4u)
xseh out_ref_exc phase_eh exc 0 sg13_hv_nmos w=40u l=0.45u ng=8
xsel exc phase_el 0 0 sg13_hv_nmos w=20u l=0.45u ng=4
relectrode exc electrode 20
celectrode electrode 0 150p
cx exc 0 2p

* REF buffer into 170 pF, with a 10 mV input step at 1 us
vdd_ref_cap vdd_ref_cap 0 {vdd}
vin_ref_cap src_ref_cap 0 dc {vref} ac 1 pulse({vref} {vref+10m} 1u 1n 1n 1 2)
rin_ref_cap src_ref_cap in_ref_cap 1k
xbias_ref_cap vdd_ref_cap 0 nc1_ref_cap nc2_ref_cap nc3_ref_cap ib_ref_cap nc5_ref_cap nc6_ref_cap bias
xref_cap vdd_ref_cap 0 in_ref_cap out_ref_cap ib_ref_cap ota_buffer
cload_ref out_ref_cap 0 170p

* AGND buffer, no load
vdd_agnd_open vdd_agnd_open 0 {vdd}
vin_agnd_open src_agnd_open 0 dc {vref} ac 1
rin_agnd_open src_agnd_open in_agnd_open 1k
xbias_agnd_open vdd_agnd_open 0 nc1_agnd_open nc2_agnd_open nc3_agnd_open nc4_agnd_open ib_agnd_open nc6_agnd_open bias
xagnd_open vdd_agnd_open 0 in_agnd_open out_agnd_open ib_agnd_open ota_buffer

* AGND buffer into 170 pF, with a 10 mV input step at 1 us
vdd_agnd_cap vdd_agnd_cap 0 {vdd}
vin_agnd_cap src_agnd_cap 0 dc {vref} ac 1 pulse({vref} {vref+10m} 1u 1n 1n 1 2)
rin_agnd_cap src_agnd_cap in_agnd_cap 1k
xbias_agnd_cap vdd_agnd_cap 0 nc1_agnd_cap nc2_agnd_cap nc3_agnd_cap nc4_agnd_cap ib_agnd_cap nc6_agnd_cap bias
xagnd_cap vdd_agnd_cap 0 in_agnd_cap out_agnd_cap ib_agnd_cap ota_buffer
cload_agnd out_agnd_cap 0 170p

.control
save v(in_ref_open) v(out_ref_open) v(in_ref_exc) v(out_ref_exc) v(exc)
+ v(in_ref_cap) v(out_ref_cap) v(in_agnd_open) v(out_agnd_open)
+ v(in_agnd_cap) v(out_agnd_cap) i(vdd_ref_exc) i(vdd_agnd_cap)

* loop gain of each follower, T = H/(1-H)
ac dec 40 1 1g
foreach case ref_open ref_exc ref_cap agnd_open agnd_cap
  let h = v(out_$case)/v(in_$case)
  let t = h/(1-h)
  let tdb = db(t)
  let tdeg = 180/pi*cph(t)
  let fu = -1
  let ph = -1000
  meas ac fu when tdb=0
  meas ac ph find tdeg at=fu
  let pm_$case = 180 + ph
  let fu_$case = fu/1e6
end
* echo drops the blanks around = in any text that holds "gnd", so print is used
let pm_loop_ref_open = pm_ref_open
let pm_loop_ref_exc = pm_ref_exc
let pm_loop_agnd_open = pm_agnd_open
let pm_loop_agnd_cap = pm_agnd_cap
let pm_ref_cap_deg = pm_ref_cap
let ugf_ref_exc_mhz = fu_ref_exc
let ugf_agnd_cap_mhz = fu_agnd_cap
print pm_loop_ref_open pm_loop_ref_exc pm_loop_agnd_open pm_loop_agnd_cap
print pm_ref_cap_deg ugf_ref_exc_mhz ugf_agnd_cap_mhz

* electrode step at 8 us, small steps at 1 us
tran 1n 10u 0 2n

let vfinal = -1
meas tran vfinal find v(exc) at=9.98u
let excerr = abs(v(exc) - vfinal)
let tlast = -1
let v09 = -1
let vpeak = -1
meas tran tlast when excerr=2e-4*vfinal fall=last from=8u to=9.98u
meas tran v09 find v(exc) at=8.9u
meas tran vpeak max v(exc) from=8u to=9.98u
let exc_settle_ns = (tlast - 8u)*1e9
let exc_err_pct = abs(v09 - vfinal)/vfinal*100
let exc_overshoot_mv = (vpeak - vfinal)*1e3
print exc_settle_ns exc_err_pct exc_overshoot_mv

* one whole frame, so the REF figure holds the electrode charge
let iavg_ref = 1
let iavg_agnd = 1
meas tran iavg_ref avg i(vdd_ref_exc) from=4u to=8u
meas tran iavg_agnd avg i(vdd_agnd_cap) from=4u to=8u
let idd_ref_ua = -iavg_ref*1e6
let idd_agnd_ua = -iavg_agnd*1e6
print idd_ref_ua idd_agnd_ua

* overshoot of the 10 mV steps, against the phase margin above
foreach case ref_cap agnd_cap
  let base = -1
  let top = -1
  let peak = -1
  meas tran base find v(out_$case) at=0.99u
  meas tran top find v(out_$case) at=3.9u
  meas tran peak max v(out_$case) from=1u to=3.9u
  let overshoot_$case = (peak - top)/(top - base)*100
end
let step_overshoot_ref_pct = overshoot_ref_cap
let step_overshoot_agnd_pct = overshoot_agnd_cap
print step_overshoot_ref_pct step_overshoot_agnd_pct
.endc
.end
