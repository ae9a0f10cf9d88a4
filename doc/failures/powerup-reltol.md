# Power-up run stopped by reltol 3e-4

With the configuration's reltol raised from 1e-4 to 3e-4, `signoff sim signoff/alkis.toml powerup --corner tt` stopped at 17.0 us, the first phi1 edge after the late reset: 'Timestep too small; time = 1.70023e-05, timestep = 2.5e-20: trouble with node "xdut.xseq.n27"'. The same deck with 3e-5 ran through and gave 0.0306 % of full scale.

Cause: not traced further. n27 is the inverted half toggle inside the sequencer, which changes at that edge for the first time after reset while the shifters that vdd powered before vddl have only just settled.

Fix: `powerup` sets reltol 1e-4 in its own control section, as before, and so do `drift` and `supply`, whose figures 3e-4 moved by more than a tenth of their limits, and `tenframes` and `ripple`, which read differences of a few uV too.
