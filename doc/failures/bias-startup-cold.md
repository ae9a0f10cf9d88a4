# bias: start-up stuck at ss_cold

The first start-up circuit left the core at 2 pA at the end of the 1 ms ramp at ss_cold.

Cause: the sense device's gate sat on vc and tripped at about 0.76 V while the start node reached only 1.4 V, which left the injecting device at Vgs of about 0.65 V, below the cold slow threshold.

Fix: the sense gate moved to vn, the sense device was made half of MN1 so that it trips only on real core current, and the pull-up was lengthened to 60 um.
