# startup bench: wanted point lost with the start-up removed

With the start-up removed, the operating point from the .nodeset alone did not converge at ss_cold. ngspice fell back to a transient operating point in the zero-current state and reported a wanted current of 4e-8 uA and a ratio of 23.

Fix: the bench holds the core in its started state with a helper current from vp into vc and walks it to zero in a DC sweep. The last point is the wanted operating point, and the helper source is at 0 A during the ramp.
