* The single-pole case with outp and outn swapped
.subckt tia in inr outp outn vcc vss
Vsense in sense 0
Rin sense vss 1
Hgain mid vss Vsense 1000
Rpole mid pole 1000
Cpole pole vss 31.830989f
Ep outn vss pole vss 0.5
En outp vss pole vss -0.5
Rinr inr vss 1k
Rvcc vcc vss 1k
.ends tia
