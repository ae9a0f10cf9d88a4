# ota_miller: tenfold extra Miller capacitance too slow for the DSE

With the planned tenfold extra Miller capacitance (21.6 pF) the DSE loop crossed over at 0.38 MHz and left 1.2% error after 2 us.

Fix: 7.35 pF of extra capacitance (a fourfold drop of the gain-bandwidth) behind a 4.2 kohm zero resistor, and a wider second stage (gm2 about 7.4 mS). The DSE error at 2 us fell to 0.002% at typical. A first try put the zero resistor in series with both capacitors, which put a loop-gain plateau near 0 dB into reset and hold and cut the reset margin to 65 degrees at ss_cold, so it sits in the switched branch alone.

The margins here were read with the current ratio of the stability benches reversed (failure note 'Stability benches: loop gain with the current ratio reversed').
