# bias: beta multiplier resistor too short

R1 sized from the square law (l = 77 um) gave 20 uA outputs instead of 10 uA.

Cause: the pair works in moderate inversion with only about 80 mV across R1, where the current falls roughly as R^-1.5, not R^-2.

Fix: a sweep set R1 at l = 121 um (about 15.7 kohm).
