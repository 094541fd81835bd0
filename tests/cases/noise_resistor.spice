* Known answer for the noise bench: a 1 kOhm resistor on the input is the only noise source, so
* the input-referred density is sqrt(4kT/R) at every frequency
.subckt tia in inr outp outn vcc vss
Rn in vss 1k
Rinr inr vss 1k noisy=0
Ep outp vss in vss 0.5
En outn vss in vss -0.5
.ends tia
