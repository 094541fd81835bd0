* The one-resistor case with a second resistor of no value, which ngspice drops with a warning
* while the first still gives a figure
.subckt tia in inr outp outn vcc vss
Rn in vss 1k
Rbad in vss
Rinr inr vss 1k noisy=0
Ep outp vss in vss 0.5
En outn vss in vss -0.5
.ends tia
