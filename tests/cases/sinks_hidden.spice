* an sg13_hv_nmos that is not an instance line, which the bench can't probe
.subckt tia in inr outp outn vcc vss
XMT tail nb st vss sg13_hv_nmos w=240u l=0.5u ng=24 m=1
M5 outn nb s5 vss sg13_hv_nmos w=80u l=0.5u
.ends
