* Aborted run for the vce bench: two sources of unequal value across one node, which no operating point satisfies
.subckt tia in inr outp outn vcc vss
Vone x vss 1.0
Vtwo x vss 2.0
Rba vcc ba 100k
XQA vcc ba vss vss npn13G2 Nx=1
Rin in vss 1k
Rinr inr vss 1k
Routp outp vss 1k
Routn outn vss 1k
.ends tia
