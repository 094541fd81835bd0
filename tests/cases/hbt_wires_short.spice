* T6 without its substrate node
.subckt tia in inr outp outn vcc vss
XT1 c1 in tail vss npn13g2 nx=4
XT2 c2 inr tail vss npn13g2 nx=4
XT5 k5 f1 outn vss npn13g2 nx=4
XT6 k6 f2 outp npn13g2 nx=4
.ends tia
