* an npn13G2 that is not an instance line, which the bench can't probe
.subckt tia in inr outp outn vcc vss
XT1 c1 in tail vss npn13G2 Nx=4
QT3 k3 f1 a1 npn13G2
.ends tia
