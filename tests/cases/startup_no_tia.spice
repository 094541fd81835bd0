* No tia in this netlist
.subckt amp in out vcc vss
R1 in out 1k
.ends
