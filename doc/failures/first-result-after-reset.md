# First result after reset read low

`tenframes` at tt read the result of frame 1 at 122.70 mV at Cx = 2 pF, against 124.15 mV from frame 3 on, so every full-circuit bench ran a fourth frame and read the results of frames 2 and 3. `powerup`, which waits 7 us in the safe state after a slow supply ramp, held its first result within 0.076 % of full scale and did not show it.

Cause: vout had no DC level in the safe state. The output switch was open there, so vout sat on its hold capacitor and load with nothing but the 1 Tohm load and the switch's leakage, and the operating point put it at 9.6 mV at tt and 0.66 V at ss_cold. In T2 of frame 1 the switch closes and the DSE op-amp charges the 20 pF hold capacitor by about 1 V through agnd. A 9 us run at tt that saved vout, agnd and the op-amp output showed agnd kicked to +57 mV and -43 mV and still 6.7 mV low at the end of T2, when bank A samples out2's hold. That one sample moves the result by about 1.7 mV. The detector outputs of frames 1 and 2 agreed within 49 uV. Why `powerup` escaped was not traced.

Attempts, each read as the result of frame 1 (bank A) against that of frame 3 at Cx = 2 pF, and of frame 2 (bank B) against frame 4:

1. The safe state closes the output switch. The sequencer drives it from its own output `drive` (sn, or not running) instead of sn, so the auto-zeroed op-amp holds vout at agnd until the first phi1 edge. Frame 1 read +0.106 mV at tt (`tenframes`), +0.145 mV at ss_cold and +0.066 mV at ff_hot, frame 2 -0.020, -0.041 and -0.008 mV (20 us runs at 0 and 2 pF). Not enough at ss_cold. Runs at tt and ss_cold that saved bank A's plates and the offset-storage capacitor Cos found the rest. The DSE's auto-zero in T4 starts from the held result, and the op-amp, with its extra Miller capacitance on, was still settling from it at the end of T4. The offset stored on Cos therefore followed the held result, by 43 uV at ss_cold between frames 1 and 3, and the next transfer moves vout by twice that. The same slow settling pushed charge through Cos into agnd, so agnd at the end of T4 differed by 79 uV too. In frame 1 the held result is the zero that the safe state's bank B gives.
2. Attempt 1 with the DSE op-amp's cz tied low, so that its extra Miller capacitance stays off. The auto-zero loop then crosses over at 4.4 to 5.7 MHz with 71 to 75 degrees of phase margin (`dse_loop`, 1.6 to 1.8 MHz and 98 to 99 degrees before), and the offset stored on Cos moved by 1.3 uV between frames 1 and 3 at ss_cold. Frame 1 read +0.033, +0.032 and +0.031 mV at tt, ss_cold and ff_hot, frame 2 -0.030, -0.051 and -0.014 mV. But the transfer loop got faster too, and the noise estimate rose from 1.961 to 1.988 fF rms at ff_hot (1.683 at tt, 1.415 at ss_cold), so it was not kept.
3. Attempt 1 with cz on cfo, so that the extra Miller capacitance is on in transfer and hold, as before, and off in auto-zero. `dse_loop` gives 98.4, 98.7 and 98.4 degrees in transfer and 73.2, 74.6 and 71.0 degrees in auto-zero at tt, ss_cold and ff_hot, and `noise` 1.658, 1.393 and 1.961 fF rms, unchanged. Frame 1 read +0.038, +0.033 and +0.035 mV, frame 2 -0.020, -0.041 and -0.008 mV (`tenframes` at tt, 20 us runs at 0 and 2 pF at every corner), and at Cx = 0 both stayed within 11 uV of frames 3 and 4. Kept.

What remains comes from agnd at the end of T1, which in frame 1 does not carry the charge of a transferred bank, and from CD2, whose first transfer follows the long auto-zero of the safe state. The settled result at 2 pF rose by 0.06 mV at tt (124.21 mV in `tenframes`), because the stored offset no longer follows the result. The noise bench runs the DSE in transfer only, so its estimate leaves out the op-amp noise that each auto-zero stores on Cos, which now comes from a wider band.

The benches now read vout at 7.99 and 11.99 us, the results of frames 1 and 2, and run 12 us instead of 16 us. `convert` runs its 2 pF transient to 14 us, because its hold rows read the result of frame 2. The result of frame 1 follows the zero of the safe state, and its step still moves agnd at the end of T2.

The margins here were read with the current ratio of the stability benches reversed (failure note 'Stability benches: loop gain with the current ratio reversed').
