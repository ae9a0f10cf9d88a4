# DSE operating point did not converge

The first full-circuit run stopped before time zero. Gmin and source stepping both failed, the transient operating point then failed too, and every node read nan.

Cause: the plates of the idle DSE bank and of the sampling capacitors between phases are held only by switches that are off, so they float at DC and the matrix is singular.

Fix: the whole-circuit fixture and the DSE benches add `rshunt=1e12`, 1 Tohm from every node to ground. The operating point then converges in 13 s. It lets 1 pA through at 1 V, which moves a held 2 pF sample by about 1.5 uV over 3 us.
