kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.2
temp = -40
params = {cload = "2p", ibias = "50n", vcm = 0.5, vin_lo = 0.4, vin_hi = 0.6}

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.2
temp = 125
params = {cload = "2p", ibias = "50n", vcm = 0.5, vin_lo = 0.4, vin_hi = 0.6}
