* pg reaches MP1 only through a wire piece, so the leakage would go into a label
.subckt tia in inr outp outn vcc vss
X10 pg su vss vss sg13_hv_nmos w=0.5u l=2u
X27 vcc pg__a_8068_6344t6 pg__a_8068_6344t6 vcc sg13_hv_pmos w=10u l=2u
Rw16 pg pg__a_8068_6344t6 12.5
X16 rs vss vss rppd l=9.54u w=1u b=0
.ends
