# cf_pair: estimated wire loads in a drawn cell's schematic

The first LVS of the drawn cf_pair failed with "the schematic holds ideal elements, which can't be drawn: XC17, XC18, XC19, XC20". These were the four cparasitic estimates in cf_pair.sch (150 fF on each bottom plate and 20 fF on each top plate, to ground).

Cause: signoff's LVS refuses ideal elements in the schematic of a drawn cell, so the estimates can't stay in a leaf once it has a layout.

Fix: the four estimates were taken out of cf_pair.sch. The extracted core carries what the layout really has, about 33 fF from each top plate and 108 fF from each bottom plate to vss and the substrate.
