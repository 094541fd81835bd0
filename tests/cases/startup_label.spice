* su reaches MSU's gate only through a wire piece, so forcing su would drive a label
.subckt tia in inr outp outn vcc vss
X10 pg su__a_18968_1800t1 vss vss sg13_hv_nmos w=0.5u l=2u
Rw614 su su__a_18968_1800t1 47.5
X27 vcc pg pg vcc sg13_hv_pmos w=10u l=2u
X16 rs vss vss rppd l=9.54u w=1u b=0
.ends
