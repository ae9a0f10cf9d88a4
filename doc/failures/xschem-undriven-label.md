# xschem netlist: exit status 10 from a net label that touches nothing

While the leaf sheets were redrawn with wires, `make netlists` stopped at `level_shifter.sch` with xschem's exit status 10 and no message in `build/xschem/level_shifter.log`. xschem had written a complete netlist, but with `net1` and `net2` in place of pa and pb. Run with `-l FILE`, it logs `Error: undriven node: pa`. The `lab_wire` that names pa sat 5 units off the pin of M5, where no wire runs, because the pin of R1 and the source of M5 meet at one point with no wire between them.

Fix: a net label goes on a wire or exactly on a pin. To see xschem's own errors and warnings, we run the rule's command by hand with `-l FILE` added.
