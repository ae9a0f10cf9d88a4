# The DSE's op-amp without its wire loads in a schematic run

In a run with `--schematic`, the core's netlist `build/xschem/alkis_core.spice` carried its own copy of `ota_miller`, netlisted from the core's sheet with its estimated wire loads stripped for LVS, and the DSE took `ota_miller` from `build/xschem/ota_miller.spice` with its wire loads. ngspice keeps the first of two definitions of a subcircuit, so which copy the DSE simulated depended on the order of the includes, and with the core's copy first its op-amp lost its wire loads. Nothing failed: both copies have the same devices.

Cause: one netlist served two uses, LVS of the drawn core against its sheet and simulation of the core from its sheet.

Fix: the Makefile writes the whole sheet without wire loads to `build/xschem/alkis_core.lvs.spice`, which the core's configuration compares with the layout and the finger merge reads, and `build/xschem/alkis_core.spice` is that netlist without `ota_miller`, which the simulated core then takes from its own netlist, with its wire loads, as the DSE does. In a `--schematic` run of `convert` at tt the composed deck still holds `ota_miller` twice, because signoff adds the cell list's netlists besides the benches' includes, but both copies now come from the same file and are alike line for line.
