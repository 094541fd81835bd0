* flat RC extraction: fingers with split nets, one drawn source first, and a wire resistor to the port
.subckt tia in inr outp outn vcc vss
X0 tail__emitter17xt8 nb__a_6034_11064t10 st__a_11858_11100t6 vss__label5xt26 sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X1 s6__a_20566_11100t1 nb__a_6034_11064t6 outp__label2xt0 vss__label5xt3 sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X2 f1__emitter31xt0 nb__a_6034_11064t11 s3__a_9782_11100t0 vss__label5xt1 sg13_hv_nmos w=10u l=0.5u pre_layout=0
X3 f2__emitter37xt2 nb__a_6034_11064t8 s4 vss__label5xt60 sg13_hv_nmos w=10u l=0.5u pre_layout=0
X4 outn__label3xt0 nb__a_6034_11064t14 s5 vss__label5xt63 sg13_hv_nmos w=10u l=0.5u pre_layout=0
X5 nb__a_6034_11064t1 nb__a_6034_11064t0 rs vss__label5xt57 sg13_hv_nmos w=4u l=0.5u pre_layout=0
X6 rs vss__label5xt57 vss__label5xt56 rppd l=9.54u w=1u b=0 postsim=1
Rw1 outp outp__label2xt0 3.5241
C1 outp__label2xt0 vss 1.2f
.ends tia
