# detector LVS: estimated wire loads in the schematic

The LVS of signoff refused the detector's schematic with "the schematic holds ideal elements, which can't be drawn", naming the cparasitic instances of the detector (xw1 to xw3) and of ota_miller (XC3 to XC10). The kit's netgen setup would ignore that class, but signoff rejects it before netgen runs.

Fix: the core's netlist, build/xschem/alkis_core.spice, is written without the cparasitic lines, because its wiring now comes from the extraction. ota_miller.sch keeps its estimates for the DSE's op-amp, which stays schematic.
