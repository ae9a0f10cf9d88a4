# detector layout: guard-ring ties

Each guard ring is tied to its source band by a Via1 and Via2 stack on the ring. Two rules failed in the first DRC runs. The Metal3 bands stopped 0.3 um outside the end columns, which left 0.01 um between a band and the Metal3 pad of the tie beside it (M3.b, 0.21 um). On the small NAND and inverter transistors the tie sits inside a 0.31 um band without a pad of its own, and its Metal2 was only 0.08 um² (M2.d, 0.144 um²).

Fix: every band runs 0.2 um past the ring, so it merges with the tie, and a tie without a pad gets 0.45 um more Metal2 on the side away from the device.
