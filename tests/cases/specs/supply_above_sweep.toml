kind = "analog"
[[corner]]
name = "tt_high"
process = "tt"
vdd = 1.32
temp = 27
