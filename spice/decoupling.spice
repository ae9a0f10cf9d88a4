* on-chip decoupling of the two analog grounds
* The kit's deck allows 5625 um2 of MIM a device (MIM.g), so each is split into units of
* the same total capacitance, one instance a unit.
.subckt decoupling_agnd plus minus
xc1 plus minus cap_cmim w=64.46u l=64.46u
xc2 plus minus cap_cmim w=64.46u l=64.46u
xc3 plus minus cap_cmim w=64.46u l=64.46u
xc4 plus minus cap_cmim w=64.46u l=64.46u
xc5 plus minus cap_cmim w=64.46u l=64.46u
xc6 plus minus cap_cmim w=64.46u l=64.46u
xc7 plus minus cap_cmim w=64.46u l=64.46u
xc8 plus minus cap_cmim w=64.46u l=64.46u
xc9 plus minus cap_cmim w=64.46u l=64.46u
xc10 plus minus cap_cmim w=64.46u l=64.46u
xc11 plus minus cap_cmim w=64.46u l=64.46u
xc12 plus minus cap_cmim w=64.46u l=64.46u
xc13 plus minus cap_cmim w=64.46u l=64.46u
xc14 plus minus cap_cmim w=64.46u l=64.46u
xc15 plus minus cap_cmim w=64.46u l=64.46u
xc16 plus minus cap_cmim w=64.46u l=64.46u
.ends decoupling_agnd

.subckt decoupling_agcd plus minus
xc1 plus minus cap_cmim w=64.52u l=64.52u
xc2 plus minus cap_cmim w=64.52u l=64.52u
xc3 plus minus cap_cmim w=64.52u l=64.52u
xc4 plus minus cap_cmim w=64.52u l=64.52u
xc5 plus minus cap_cmim w=64.52u l=64.52u
xc6 plus minus cap_cmim w=64.52u l=64.52u
xc7 plus minus cap_cmim w=64.52u l=64.52u
xc8 plus minus cap_cmim w=64.52u l=64.52u
.ends decoupling_agcd
