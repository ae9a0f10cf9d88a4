# DSE offset from the bank switches

With the detectors' outputs matched to 0.2 mV at Cx = 0, vout - agnd read -2.3 mV (convert at typical, first cut).

Cause: at the start of T1 four bank switches close onto the summing node after its charge was fixed by the auto-zero, and their channel charge is taken from that node. Full-size dummies on the summing node, opened at the same boundary by the CF clear signal, overshot to +2.6 mV.

Fix: four dummies of 0.94 um, about half the bank switch width, which is the width that nulled the offset in simulation (-0.02 mV at the same point). The residue over corners and mismatch is for the baseline row to show.

The 0.94 um dummies nulled the baseline at 3.3 V only, and it fell by 0.41 mV per volt of vdd. They are now 1.27 um, with wider bottom-plate switches on capacitors 1 and 2 (`dse-supply-term.md`).
