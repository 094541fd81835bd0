* an nmos on nb between two sink drains, which is no sink
.subckt tia in inr outp outn vcc vss
XMT tail nb st vss sg13_hv_nmos w=240u l=0.5u ng=24 m=1
XMB f1 nb tail vss sg13_hv_nmos w=1u l=0.5u ng=1 m=1
.ends
