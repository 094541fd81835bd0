kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "transimpedance"
