* The four devices and an instance of a cell that the netlist lacks, which ngspice refuses
.subckt npn13g2 c b e s nx=1
Rpi b e {2.5k / nx}
Gm c e b e {40m * nx}
.ends npn13g2

.subckt tia in inr outp outn vcc vss
XT1 c1 in tail vss npn13G2 Nx=4
XT2 c2 inr tail vss npn13G2 Nx=4
XT5 vcc f1 outn vss npn13G2 Nx=4
XT6 vcc f2 outp vss npn13G2 Nx=4
Xodd in outp absent_cell
Rtail tail vss 1k
Rf1 f1 in 1k
Rf2 f2 inr 1k
Routp outp vss 1k
Routn outn vss 1k
.ends tia
