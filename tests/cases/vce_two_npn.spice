* two npn13G2 and a resistor
.subckt tia in inr outp outn vcc vss
XT1 c1 in tail vss npn13G2 Nx=4
XRC1 vcc c1 vss rppd w=6e-6 l=3.33e-6 m=1 b=0
XT5 k5 f1 outn vss npn13G2 Nx=4
.ends
