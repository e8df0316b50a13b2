kind = "analog"
[[corner]]
name = "typical"
process = "typical"
vdd = 1.2
temp = 27
