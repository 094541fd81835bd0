* vce_known with a third npn13G2 inside a nested cell, held at VCE = 1.6 V
.subckt tia in inr outp outn vcc vss
Vemit ea vss 2.0
Rba vcc ba 100k
XQA vcc ba ea vss npn13G2 Nx=1
Vcoll cb vss 0.9
Rbb vcc bb 1meg
XQB cb bb vss vss npn13G2 Nx=1
Xclamp vss clamp
Rin in vss 1k
Rinr inr vss 1k
Routp outp vss 1k
Routn outn vss 1k
.ends tia
.subckt clamp bottom
Vcol cc bottom 1.6
XQC cc bottom bottom bottom npn13G2 Nx=1
.ends clamp
