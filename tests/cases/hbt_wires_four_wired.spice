* Flat extraction: the four devices among others, T6 split over continuation lines with its emitter on a piece
.subckt tia in inr outp outn vcc vss
XD1 a1 a1 c1 vss npn13g2 nx=2
XT3 k3 a1 f1 vss npn13g2 nx=2
XT5 k5 wire_t5_base wire_t5_emitter vss npn13g2 nx=4
Rwire_t5_base wire_t5_base f1 7.45
Rwire_t5_emitter wire_t5_emitter outn 3.11
XT2 c2 wire_t2_base wire_t2_emitter vss npn13g2 nx=4
Rwire_t2_base wire_t2_base INR 2.21
Rwire_t2_emitter wire_t2_emitter tail 0.68
R1 f1 f1__emitter31xt3 0.52
XT6 k6 wire_t6_base wire_t6_emitter vss npn13g2 nx=4
Rwire_t6_base wire_t6_base f2 7.45
Rwire_t6_emitter wire_t6_emitter outp__label2xt0 3.11
* emitter on a piece of outp
XT4 k4 a2 f2 vss npn13g2 nx=2
XQ1 q1c vb vss vss npn13g2 nx=1
XT1 c1 wire_t1_base wire_t1_emitter vss npn13g2 nx=4
Rwire_t1_base wire_t1_base in 3.24
Rwire_t1_emitter wire_t1_emitter tail 0.68
C1 in vss 2.1f
.ends tia
