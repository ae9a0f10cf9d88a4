# Core too narrow for the kit's power grid

With CORE_UTILIZATION = 20 the sequencer's core came out 51 um wide, and the platform's power grid stopped the floorplan with PDN-0185 ("Insufficient width to add straps on layer TopMetal1").

Cause: the kit's grid puts TopMetal1 and TopMetal2 straps 75.6 um apart from an offset of 13.6 um and needs about 54 um of core for them.

Fix: `flow/config.mk` sets the die to 130 um and the core to 90 um square. The few cells of the sequencer then fill little of it, which costs nothing in run time.
