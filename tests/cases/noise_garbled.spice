* A netlist whose tia has a resistor with no value
.subckt tia in inr outp outn vcc vss
Rn in vss
Ep outp vss in vss 0.5
En outn vss in vss -0.5
.ends tia
