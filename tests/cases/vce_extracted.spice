* flat RC extraction with split nets
.subckt tia in inr outp outn vcc vss
R1 NET__1 c1 12.5
R2 c1 NET__2 3.1
C1 NET__1 vss 1.2f
C2 NET__2 vss 0.8f
XT1 NET__1 in NET__3 vss npn13G2 Nx=4
XT5 NET__4 NET__5 outn vss npn13G2 Nx=4
XQ1 NET__6 NET__7 vss vss npn13G2 Nx=1
R3 NET__3 tail 4.2
.ends
.subckt helper a b
XQ9 a b b 0 npn13G2 Nx=1
.ends
