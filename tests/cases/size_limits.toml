kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt_27"
process = "tt"
vdd = 3.3
temp = 27
