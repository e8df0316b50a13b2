kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = {cload = "2p", ibias = "50n", vcm = 0.5, vin_lo = 0.4, vin_hi = 0.6}

[[spec]]
name = "offset_sigma"
figure = "offset.vos_mv"
max = 4
unit = "mV"
samples = 1
statistic = "sigma"
