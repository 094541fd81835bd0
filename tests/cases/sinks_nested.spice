* a pair of output sinks inside a nested cell, fed nb and the outputs through its ports
.subckt tia in inr outp outn vcc vss
XMT tail nb st vss sg13_hv_nmos w=240u l=0.5u ng=24 m=1
XM3 f1 nb s3 vss sg13_hv_nmos w=60u l=0.5u ng=6 m=1
XM4 f2 nb s4 vss sg13_hv_nmos w=60u l=0.5u ng=6 m=1
Xout outn outp nb vss out_sinks
.ends tia
.subckt out_sinks left right gate ground
XM5 left gate s5 ground sg13_hv_nmos w=80u l=0.5u ng=8 m=1
XM6 right gate s6 ground sg13_hv_nmos w=80u l=0.5u ng=8 m=1
XMI inner gate ground ground sg13_hv_nmos w=1u l=0.5u ng=1 m=1
.ends out_sinks
