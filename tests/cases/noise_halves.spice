* Known answer for the noise bench: each half has a 1 kOhm resistor and 100 fF, the signal enters
* in alone and each output follows one half, so the differential output carries both resistors and
* the input-referred power is 8kT/R. A single-ended reading of outp sees half of it.
.subckt tia in inr outp outn vcc vss
Rn1 in vss 1k
Rn2 inr vss 1k
Cr inr vss 100f
Ep outp vss in vss 0.5
En outn vss inr vss 0.5
.ends tia
