* source and detecting electrodes: 150 pF of stray each behind 20 ohm, Cx between them
.subckt electrodes exc det cx=0
rexc exc e1 20
cp1 e1 0 150p
rdet det e2 20
cp2 e2 0 150p
cx e1 e2 {cx}
.ends electrodes
