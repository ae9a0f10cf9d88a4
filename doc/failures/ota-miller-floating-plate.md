# ota_miller: floating plate of the switched Miller capacitor

With a plain series switch, the top plate of the extra Miller capacitor floated while cz was low. The DC operating point failed and fell back to a transient one with the charge-transfer output railed at 3.3 V. Letting the plate follow out instead left the capacitor with the wrong charge, and reconnecting it dumped about 0.9 pC into the Miller node (a 44 mV dip and 0.41 us to recover).

Fix: while cz is low the plate is parked on vpk, a replica of the first-stage output level, which costs 10 uA. The kick at reconnection fell to 0.8 mV and 78 ns at typical.
