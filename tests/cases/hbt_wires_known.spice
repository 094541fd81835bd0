* Ideal tia for the whole bench: npn13G2 stands in as a small-signal model, gm 40 mS a finger
.subckt npn13g2 c b e s nx=1
Rpi b e {2.5k / nx}
Cpi b e {25f * nx}
Gm c e b e {40m * nx}
Rsub s 0 1meg
.ends npn13g2

.subckt tia in inr outp outn vcc vss
XT1 c1 in tail vss npn13G2 Nx=4
XT2 c2 inr tail vss npn13G2 Nx=4
Rtail tail vss 2k
Rc1 vcc c1 300
Rc2 vcc c2 300
Cc1 c1 vss 50f
Cc2 c2 vss 50f
Rs1 c1 f1 20
Rs2 c2 f2 20
RF1 f1 in 1k
RF2 f2 inr 1k
CR inr vss 100n
XT5 vcc f1 outn vss npn13G2 Nx=4
XT6 vcc f2 outp vss npn13G2 Nx=4
Re5 outn vss 500
Re6 outp vss 500
.ends tia
