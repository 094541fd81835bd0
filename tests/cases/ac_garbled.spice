* A netlist that defines no tia
.subckt amp in out vss
Rload in out 1k x
.ends amp
