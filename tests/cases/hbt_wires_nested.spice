* The output followers inside a cell of their own
.subckt follow b e vcc vss
XT vcc b e vss npn13g2 nx=4
.ends follow
.subckt tia in inr outp outn vcc vss
XT1 c1 in tail vss npn13g2 nx=4
XT2 c2 inr tail vss npn13g2 nx=4
X5 f1 outn vcc vss follow
X6 f2 outp vcc vss follow
.ends tia
