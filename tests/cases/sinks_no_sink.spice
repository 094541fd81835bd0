* the bias diode and the start-up device, and no sink
.subckt tia in inr outp outn vcc vss
XMN nb nb rs vss sg13_hv_nmos w=4u l=0.5u ng=1 m=1
XRR rs vss vss rppd w=1e-6 l=9.54e-6 m=1 b=0
XMND su nb vss vss sg13_hv_nmos w=1u l=2u ng=1 m=1
.ends
