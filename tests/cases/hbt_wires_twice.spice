* Two devices with their bases on in
.subckt tia in inr outp outn vcc vss
XT1 c1 in tail vss npn13g2 nx=4
XT2 c2 inr tail vss npn13g2 nx=4
XT5 k5 f1 outn vss npn13g2 nx=4
XT6 k6 f2 outp vss npn13g2 nx=4
X7 c1 in__label0xt2 tail vss npn13g2 nx=1
.ends tia
