kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "sf_27"
process = "sf"
cap = "wcs"
vdd = 3.3
temp = 27

[[cell]]
name = "tia"
schematic = "build/netlist/tia.spice"

[[bench]]
name = "dc"
deck = "benches/dc.sp"
