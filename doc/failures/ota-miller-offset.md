# ota_miller: systematic offset

The mirror load at 12u/2u sat 190 mV above the first-stage output and gave -0.8 mV of systematic offset.

Fix: the mirror was widened to 60u/2u, which gives -0.1 mV. A 4 um length added gain but its pole took 8 degrees of auto-zero margin, so 2 um was kept.

The margins here were read with the current ratio of the stability benches reversed (failure note 'Stability benches: loop gain with the current ratio reversed').
