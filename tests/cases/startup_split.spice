* Extracted style: nets split into pieces, with su, pg and rs on their devices
.subckt tia in inr outp outn vcc vss
X10 pg__a_8068_6344t2 su vss__label5xt13 vss__label5xt12 sg13_hv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=2u pre_layout=0
X27 vcc__label4xt8 pg__a_8068_6344t6 pg vcc__label4xt6 sg13_hv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u
+ w=10u l=2u pre_layout=0
X16 rs vss__label5xt57 vss__label5xt56 rppd l=9.54u w=1u b=0 postsim=1
Rw623 pg pg__a_8068_6344n2 15.1754
.ends
