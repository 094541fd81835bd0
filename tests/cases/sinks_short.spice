* a sink line that lost its bulk node
.subckt tia in inr outp outn vcc vss
XMT tail nb st sg13_hv_nmos w=240u l=0.5u ng=24 m=1
.ends
