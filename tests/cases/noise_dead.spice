* A broken block for the noise bench: both outputs held at zero, so no noise reaches them and
* the input-referred density has no value
.subckt tia in inr outp outn vcc vss
Rn in vss 1k
Rinr inr vss 1k noisy=0
Ep outp vss in vss 0
En outn vss in vss 0
.ends tia
