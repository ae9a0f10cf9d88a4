# detector layout: thick-oxide ring on the rppd resistors

With `hv_guard 1` the kit's generator draws the guard ring of an rppd in thick-oxide diffusion. Magic then writes a ThickGateOx ring only 0.84 um wide around the resistor, and the kit's deck flagged it at the top of R1 (TGO.f, 0.86 um minimum), where no thick-oxide transistor lies close enough to widen it.

Fix: R1 and R2 keep the generator's default thin-oxide ring. The nearest ThickGateOx edge is 1.9 um away, well clear of the 0.27 um of TGO.b, and the cell is clean.
