# cf_pair: wiring that is the mirror image of its partner

The plan was to draw the wiring of a1 and b1 as the exact mirror image of a2 and b2 about the core's vertical axis. That can't be drawn. With both centroids at the centre, each pair has units on both sides of the axis, so a1 must cross it, and the mirror image of a1 crosses at the same point on the same layer, which shorts a1 to a2.

Fix: in the pattern B B A A / A A B B / A A B B / B B A A a half turn about the centre also maps every A unit onto a B unit, and the wiring follows the half turn instead, which keeps the crossings apart. Each pair crosses the axis twice, between rows 1 and 2 and between rows 3 and 4. At each crossing one pair stays on its plate layers (TopMetal1 and Metal5) and the other jumps over it on TopMetal2 and Metal4, and the two pairs swap roles between the crossings. Everything away from the two crossings is still mirrored. The extraction gives the same capacitance for a1 and a2, and for b1 and b2, to every net, to the six digits that Magic prints.
