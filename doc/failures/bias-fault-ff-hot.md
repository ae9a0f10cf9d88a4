# bias: removing the start-up is not seen at ff_hot

With the start-up devices removed, the startup bench reads 4.5e-7 at tt and 2.5e-7 at ss_cold but 0.99995 at ff_hot.

Cause: at 105 C (and at 85 C) the leakage is enough for the beta multiplier to start by itself during the ramp.

Fix: none is needed in the design, which keeps its start-up. The planted fault is caught at tt and ss_cold, and its patch says that ff_hot does not see it.
