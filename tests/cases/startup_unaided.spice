* Unaided case for the startup bench: the 100 uA into rs follows vcc, whatever su does
.subckt tia in inr outp outn vcc vss
XMP pg vcc vcc vcc sg13_hv_pmos w=1u l=1u ng=1 m=1
Rpg vcc pg 1meg
XMSU pg su vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1
Rsu vcc su 1meg
Csu su vss 1p
Bcell vcc rs i = 100u * (1 + tanh(10 * (v(vcc) - 1.5))) / 2
XRR rs vss vss rppd w=1e-6 l=9.54e-6 m=1 b=0
Rin in vss 1k
Rinr inr vss 1k
Routp outp vss 1k
Routn outn vss 1k
.ends tia
