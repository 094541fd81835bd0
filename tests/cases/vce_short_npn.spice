* an npn13G2 line that lost its nodes
.subckt tia in inr outp outn vcc vss
XT1 c1 in tail vss npn13G2 Nx=4
XT3 k3 npn13G2 Nx=2
.ends tia
