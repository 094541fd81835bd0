* T1, T2 and T6 but no follower from f1 to outn
.subckt tia in inr outp outn vcc vss
XT1 c1 in tail vss npn13g2 nx=4
XT2 c2 inr tail vss npn13g2 nx=4
XT3 k3 a1 f1 vss npn13g2 nx=2
XT5 k5 f1 outp vss npn13g2 nx=4
XT6 k6 f2 outp vss npn13g2 nx=4
.ends tia
