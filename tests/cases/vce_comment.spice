* vce_known with a third npn13G2 held at VCE = 1.6 V, its line ending in a ; comment
.subckt tia in inr outp outn vcc vss
Vemit ea vss 2.0
Rba vcc ba 100k
XQA vcc ba ea vss npn13G2 Nx=1
Vcoll cb vss 0.9
Rbb vcc bb 1meg
XQB cb bb vss vss npn13G2 Nx=1
Vcol cc vss 1.6
XQC cc vss vss vss npn13G2 Nx=1 ; held off
Rin in vss 1k
Rinr inr vss 1k
Routp outp vss 1k
Routn outn vss 1k
.ends tia
