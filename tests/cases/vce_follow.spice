* Known answer at ipp > 0: QA's collector is in, so its VCE is the photocurrent times 1 kOhm
.subckt tia in inr outp outn vcc vss
Rin in vss 1k
XQA in vss vss vss npn13G2 Nx=1
Rsupply vcc vss 2k
Rinr inr vss 1k
Routp outp vss 1k
Routn outn vss 1k
.ends tia
