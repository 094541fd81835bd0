* Known answer for the noise bench: the outputs sense the input through 1 kOhm, whose 4kTR voltage
* noise is referred to the input through the bench's 100 fF and a noiseless 1 MOhm, so the density
* squared is 4kTR ((1/1M)^2 + (2 pi f 100f)^2) and rises as f^2 across both bands
.subckt tia in inr outp outn vcc vss
Rload in vss 1meg noisy=0
Rsense in sense 1k
Ep outp vss sense vss 0.5
En outn vss sense vss -0.5
Rinr inr vss 1k noisy=0
.ends tia
