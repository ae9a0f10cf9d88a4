# vout did not hold its result through the frame

`convert` printed vout_droop_uv of -1100, -924 and -1280 uV at tt, ss_cold and ff_hot: vout moved by up to 1 % of full scale from the end of T2 to the end of T4. The output switch was closed in T1 to T3 and opened at the T4 edge for the DSE's auto-zero.

Cause: three terms, found in a run at tt and 2 pF that saved vout, agnd and the op-amp output. The 4 um output switch put about 10 fC on the 10 pF load when it opened (-1.0 mV). The switch closed again 45 ns into T1, while the op-amp was still transferring the next bank, so vout fell by 80 mV and was only settled at the end of T1. And agnd, the output's reference, is kicked by up to 7 mV by the DSE's own auto-zero and transfer, and its buffer leaves up to 100 uV at the end of a phase.

Attempts, each read as the largest change of vout - agnd at 2 pF between the ends of T2, T3, T4 and the next T1 (limit 0.1 % of full scale):
1. The output switch closes in T2 and T3 only, from its own critical-group shifter on `sn`, so vout takes the result once the transfer has settled and holds it through T4 and T1. The switch is halved to 2 um, with a 1 um dummy on vout driven the other way: 0.099 % at tt.
2. Attempt 1 with CF cleared by shorting its plates instead of putting both on agnd: 0.098 %, no better, since the kick comes from the offset-storage capacitor when the op-amp closes its unity-gain loop. Not kept.
3. Attempt 1 with the agnd decoupling doubled to 200 pF: 0.17 %, worse, because the buffer recovers more slowly. Not kept.
4. Attempt 1 with a 20 pF hold capacitor from vout to agnd (four units), so that the held vout follows agnd: 0.064, 0.069 and 0.047 % at tt, ss_cold and ff_hot on the schematic. Kept, and held by the row vout_hold at every corner.

Between the phase ends vout - agnd still moves by up to 3 % of full scale for a few hundred ns after the T4 and T1 edges, because agnd itself does. `convert` prints that excursion and the one in the second half of T3, T4 and T1, and the README gives the window in which a next stage samples.
