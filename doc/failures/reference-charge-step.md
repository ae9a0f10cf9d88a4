# The lone 16 pF reading moves with the time step

The span and the sensitivity are normalised by a lone 16 pF of cap_cmim outside the design, read as the integral of its charging current while a 1 V ramp of 0.1 us charges it. At tt it read 16.047 pF in a CI run with trtol 1 and 16.129 pF in the next one without it, with vout at 2 pF within 3 uV in both; the span moved from 124.97 to 125.61 mV.

Cause: the ramp has corners, so the current jumps at each corner by C dV/dt, about 160 uA. The integral over a jump takes half a step's worth of the jump, and with steps near 1 ns that is about 80 fC of 16 pC, or 0.5 %, which depends on where the simulator put its points.

Fix, not made yet: a series resistor in front of the reference (the current then rises and falls smoothly) and an integral over a window long enough for the charge to settle, which then reads C x 1 V. Until then the function and sensitivity figures carry about 0.5 % of simulator error; both rows keep more than that in margin. Listed in the pending list as reference_step_error.
