* one sink per drain net, with the bias diode, the start-up device and other nmos that are not sinks
.subckt tia in inr outp outn vcc vss
XMT tail nb st vss sg13_hv_nmos w=240u l=0.5u ng=24 m=1
XRT st vss vss rppd w=10e-6 l=1.47e-6 m=1 b=0
XM3 f1 nb s3 vss sg13_hv_nmos w=60u l=0.5u ng=6 m=1
XM4 f2 nb s4 vss sg13_hv_nmos w=60u l=0.5u ng=6 m=1
XM5 outn nb s5 vss sg13_hv_nmos w=80u l=0.5u ng=8 m=1
XM6 outp nb s6 vss sg13_hv_nmos w=80u l=0.5u ng=8 m=1
XMC pg h2 q2c vss sg13_hv_nmos w=40u l=0.5u ng=4 m=1
XMN nb nb rs vss sg13_hv_nmos w=4u l=0.5u ng=1 m=1
XMND su nb vss vss sg13_hv_nmos w=1u l=2u ng=1 m=1
XMX outp pg vss vss sg13_hv_nmos w=1u l=2u ng=1 m=1
XMP3 nb pg vcc vcc sg13_hv_pmos w=40u l=2u ng=4 m=1
.ends
