kind = "analog"
kit = "nokit"

[[corner]]
name = "tt"
process = "tt"
vdd = 2.5
temp = 27
