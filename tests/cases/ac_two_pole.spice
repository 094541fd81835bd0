* Known answer for the ac bench: 1 kOhm, two poles at 5 GHz with Q = 1, so the group delay rises to a peak inside the band
.subckt tia in inr outp outn vcc vss
Vsense in sense 0
Rin sense vss 1
Hgain mid vss Vsense 1000
Rseries mid node 318.30989
Lseries node pole 10.132118n
Cpole pole vss 100f
Ep outp vss pole vss 0.5
En outn vss pole vss -0.5
Rinr inr vss 1k
Rvcc vcc vss 1k
.ends tia
