* truncated in the middle of T5's line, .ends lost
.subckt tia in inr outp outn vcc vss
XT1 c1 in tail vss npn13g2 nx=4
XT2 c2 inr tail vss npn13g2 nx=4
XT5 k5 f1
