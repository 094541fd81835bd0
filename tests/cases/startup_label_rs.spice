* rs reaches RR only through a wire piece, so the bench would read a label
.subckt tia in inr outp outn vcc vss
X10 pg su vss vss sg13_hv_nmos w=0.5u l=2u
X27 vcc pg pg vcc sg13_hv_pmos w=10u l=2u
X16 rs__a_16600_1800t0 vss vss rppd l=9.54u w=1u b=0
Rw528 rs rs__a_16600_1800t0 13.8
.ends
