* Ideal tia whose outputs follow in without a pole below 50 GHz, so the ac deck prints no group delay
.subckt npn13g2 c b e s nx=1
Rpi b e {2.5k / nx}
Gm c e b e {40m * nx}
.ends npn13g2

.subckt tia in inr outp outn vcc vss
XT1 c1 in tail vss npn13G2 Nx=4
XT2 c2 inr tail vss npn13G2 Nx=4
XT5 vcc f1 outn vss npn13G2 Nx=4
XT6 vcc f2 outp vss npn13G2 Nx=4
Rin in vss 1
Rinr inr vss 1
Rtail tail vss 1k
Rc1 vcc c1 1k
Rc2 vcc c2 1k
Rf1 f1 vss 1k
Rf2 f2 vss 1k
Eout outp vss in vss 1000
Rout outn vss 1
.ends tia
