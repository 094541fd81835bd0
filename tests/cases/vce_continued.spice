* instance lines split over continuation lines
.SUBCKT TIA in inr outp outn vcc vss
XT1 c1
+ in tail
* a comment between the pieces
+ vss npn13G2
+ Nx = 4
XD1 a1 a1 c1 vss
+ NPN13G2 Nx=2
.ENDS
