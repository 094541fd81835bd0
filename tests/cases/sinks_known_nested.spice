* sinks_known with the output sinks inside a nested cell, whose PSP instances sit one level deeper
.subckt tia in inr outp outn vcc vss
Vgate nb vss 1.0
Vtail tail vss 1.5
Vf1 f1 vss 1.5
Vf2 f2 vss 1.5
Voutp outp vss 1.5
Bout outn vss v=0.5-v(in)
Rin in vss 1k
Rinr inr vss 1k
Rsupply vcc vss 1k
XMT tail nb vss vss sg13_hv_nmos w=10u l=0.5u ng=1 m=1
XM3 f1 nb vss vss sg13_hv_nmos w=10u l=0.5u ng=1 m=1
XM4 f2 nb vss vss sg13_hv_nmos w=10u l=0.5u ng=1 m=1
Xout outn outp nb vss out_sinks
.ends tia
.subckt out_sinks left right gate ground
XM5 left gate ground ground sg13_hv_nmos w=10u l=0.5u ng=1 m=1
XM6 right gate ground ground sg13_hv_nmos w=10u l=0.5u ng=1 m=1
.ends out_sinks
