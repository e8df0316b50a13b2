kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "typical"
vdd = 1.2
temp = 27
params = {cload = "2p", ibias = "50n", vcm = 0.5, vin_lo = 0.4, vin_hi = 0.6}

[[spec]]
name = "iq"
figure = "op.iq_ua"
max = 0.8
unit = "uA"
