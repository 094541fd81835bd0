* npn13G2 only outside tia
.subckt bias nb vcc vss
XQ1 q1c vb vss vss npn13G2 Nx=1
.ends
