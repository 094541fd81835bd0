* Dead bias for the vce bench: 0.5 mA from vcc, under the floor of a live bias cell
.subckt tia in inr outp outn vcc vss
Ibias vcc vss 0.5m
Vcoll cb vss 0.9
Rbb vcc bb 1meg
XQB cb bb vss vss npn13G2 Nx=1
Rin in vss 1k
Rinr inr vss 1k
Routp outp vss 1k
Routn outn vss 1k
.ends tia
