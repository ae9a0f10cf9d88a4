# Level shifter delays too long

The first cut of the opening and closing driver opened at 43 ns and closed at 69 ns after the input edge at typical, and closed at 86 ns at ss_cold, past the 60 ns that the closing group allows.

Cause: the delay resistors were sized from a plain RC estimate, which left out the threshold of the output inverter and the 1 pF load.

Fix: the resistors were cut to 23 and 36 kohm and the output inverter made small, so the crowbar current fell from 17 to 6 uA a toggling shifter.

The first whole-circuit run then timed the gates at the T2 to T3 edge of frame 3: the critical group was off at 11 ns, the last opening switch at 33 ns, and the first closing switch started at 42 ns, only 9 ns later where the timing table asks for 10 ns. The opening resistor was cut again to 19 kohm. The cell alone now opens at 26 ns and closes at 43 ns at typical (21 and 35 ns at ff_hot, 33 and 54 ns at ss_cold).
