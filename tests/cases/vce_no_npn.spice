* only passives inside tia
.subckt tia in inr outp outn vcc vss
XRC1 vcc a1 vss rppd w=6e-6 l=3.33e-6 m=1 b=0
XRF1 f1 in vss rppd w=1e-6 l=2.96e-6 m=1 b=0
XMT tail nb vss vss sg13_hv_nmos w=120u l=1u ng=12 m=1
.ends
