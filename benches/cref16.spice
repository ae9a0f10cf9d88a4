* lone 16 pF of the unit geometry, normalises the span
* The eight units share their charge with a 100 pF sense capacitor in series. Both carry the same
* current and the simulator integrates both with the same formula, so C = 100 pF x v(cref_lo) /
* v(cref, cref_lo) holds whatever the time step. Integrating i(vref16) over the ramp read 16.129 pF
* at tt with 20 ns steps and 16.041 pF with 1 ns steps. Run alone with these options, the sense
* reading gave 16.03373 pF with 20 ns, 5 ns and 1 ns steps, and an AC analysis 16.03372 pF.
vref16 cref 0 pwl(0 0 0.3u 0 0.4u 1)
xcref1 cref cref_lo cap_cmim w=36.5u l=36.5u
xcref2 cref cref_lo cap_cmim w=36.5u l=36.5u
xcref3 cref cref_lo cap_cmim w=36.5u l=36.5u
xcref4 cref cref_lo cap_cmim w=36.5u l=36.5u
xcref5 cref cref_lo cap_cmim w=36.5u l=36.5u
xcref6 cref cref_lo cap_cmim w=36.5u l=36.5u
xcref7 cref cref_lo cap_cmim w=36.5u l=36.5u
xcref8 cref cref_lo cap_cmim w=36.5u l=36.5u
csense cref_lo 0 100p
