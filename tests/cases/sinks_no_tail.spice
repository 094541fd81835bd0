* every sink but the tail's
.subckt tia in inr outp outn vcc vss
XM3 f1 nb s3 vss sg13_hv_nmos w=60u l=0.5u ng=6 m=1
XM4 f2 nb s4 vss sg13_hv_nmos w=60u l=0.5u ng=6 m=1
XM5 outn nb s5 vss sg13_hv_nmos w=80u l=0.5u ng=8 m=1
XM6 outp nb s6 vss sg13_hv_nmos w=80u l=0.5u ng=8 m=1
.ends
