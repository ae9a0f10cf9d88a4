# ota_buffer: fold sinks in triode at the AGND current

At 2.5 uA of bias the fold sinks of the AGND copy sat at 0.21 V, below their 0.22 V saturation voltage, with a high output conductance.

Cause: the 2u/8u cascode bias diode gave only 0.92 V at 1.25 uA.

Fix: a weaker 1u/12u diode, which puts the fold nodes at 0.77 V (REF) and 0.41 V (AGND).
