# The lone 16 pF reading moved with the time step

The span and the sensitivity are normalised by a lone 16 pF of cap_cmim outside the design. It was read as the integral of its charging current while a 1 V ramp of 0.1 us charged it. At tt it read 16.047 pF in a CI run with trtol 1 and 16.129 pF in the next one without it, while an AC analysis of the same eight units reads 16.034 pF. The span moved from 124.97 to 125.61 mV with vout at 2 pF within 3 uV, so function and sensitivity read about 0.6 % high.

Cause: the ramp has corners, so the current jumps at each corner by C dV/dt, about 160 uA. The integral over a jump takes half a step's worth of it, and with steps near 1 ns that is about 80 fC of 16 pC. The simulator integrates with gear, while the measure integrates its points by the trapezoidal rule, so the two never agree exactly.

Fix: the eight units now share their charge with a 100 pF sense capacitor in series, and the bench reads C = 100 pF x v(cref_lo) / v(cref, cref_lo) once the ramp has ended. Both capacitors carry the same current and the simulator integrates both with the same formula, so the charges agree whatever the steps. Run alone with the sign-off options, the reading was 16.03373 pF with 20 ns, 5 ns and 1 ns steps, against 16.03372 pF from an AC analysis; in `convert` at tt it reads 16.0337 pF.
