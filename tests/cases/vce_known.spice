* Known answer for the vce bench: VCE held at vdd - 2.0 V on QA and 0.9 V on QB
.subckt tia in inr outp outn vcc vss
Vemit ea vss 2.0
Rba vcc ba 100k
XQA vcc ba ea vss npn13G2 Nx=1
Vcoll cb vss 0.9
Rbb vcc bb 1meg
XQB cb bb vss vss npn13G2 Nx=1
Rin in vss 1k
Rinr inr vss 1k
Routp outp vss 1k
Routn outn vss 1k
.ends tia
