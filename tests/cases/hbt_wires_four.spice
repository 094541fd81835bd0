* Flat extraction: the four devices among others, T6 split over continuation lines with its emitter on a piece
.subckt tia in inr outp outn vcc vss
XD1 a1 a1 c1 vss npn13g2 nx=2
XT3 k3 a1 f1 vss npn13g2 nx=2
XT5 k5 f1 outn vss npn13g2 nx=4
XT2 c2 INR tail vss npn13g2 nx=4
R1 f1 f1__emitter31xt3 0.52
XT6 k6 f2
* emitter on a piece of outp
+ outp__label2xt0 vss npn13g2
+ nx = 4
XT4 k4 a2 f2 vss npn13g2 nx=2
XQ1 q1c vb vss vss npn13g2 nx=1
XT1 c1 in tail vss npn13g2 nx=4 ; input pair
C1 in vss 2.1f
.ends tia
