# Detectors and DSE on one analog ground

With one AGND buffer and 100 pF for the whole front end, settling at typical read 1.03% against the 0.1% limit, and the sensitivity was 0.85% high.

Cause: the DSE switches up to 0.5 pC onto agnd at the start of each phase (the transfer of the non-inverting capacitors and the tracking of the next sample). agnd had not recovered at the end of the next transfer: it sat 94 uV below its value at the end of CD2's auto-zero and 26 uV below for CD1. Each detector turns such a change into charge on its 150 pF stray, about 9.4 times the change at its output, so the 10 us reference run differed by 1.3 mV.

Fix: a second ota_buffer, fed by a sixth bias output, drives the detectors' ground (agcd, 50 pF) apart from the DSE's ground, which stays the output's reference (agnd, 100 pF). The detectors' ground now moves by 2 uV between auto-zero and transfer, settling reads 0.025% and the span at typical 125.6 mV.
