# trim_2p with an iq row that no Miller buffer of this kit can meet, so the sizer must write its miss and exit 0

kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = {cload = "2p", ibias = "50n", vcm = 0.5, vin_lo = 0.4, vin_hi = 0.6}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.2
temp = -40
params = {cload = "2p", ibias = "50n", vcm = 0.5, vin_lo = 0.4, vin_hi = 0.6}

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.2
temp = 125
params = {cload = "2p", ibias = "50n", vcm = 0.5, vin_lo = 0.4, vin_hi = 0.6}

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.2
temp = -40
params = {cload = "2p", ibias = "50n", vcm = 0.5, vin_lo = 0.4, vin_hi = 0.6}

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.2
temp = 125
params = {cload = "2p", ibias = "50n", vcm = 0.5, vin_lo = 0.4, vin_hi = 0.6}

[[corner]]
name = "sf_cold"
process = "sf"
vdd = 1.2
temp = -40
params = {cload = "2p", ibias = "50n", vcm = 0.5, vin_lo = 0.4, vin_hi = 0.6}

[[corner]]
name = "sf_hot"
process = "sf"
vdd = 1.2
temp = 125
params = {cload = "2p", ibias = "50n", vcm = 0.5, vin_lo = 0.4, vin_hi = 0.6}

[[corner]]
name = "fs_cold"
process = "fs"
vdd = 1.2
temp = -40
params = {cload = "2p", ibias = "50n", vcm = 0.5, vin_lo = 0.4, vin_hi = 0.6}

[[corner]]
name = "fs_hot"
process = "fs"
vdd = 1.2
temp = 125
params = {cload = "2p", ibias = "50n", vcm = 0.5, vin_lo = 0.4, vin_hi = 0.6}

[[spec]]
name = "iq"
figure = "op.iq_ua"
max = 0.3
unit = "uA"
about = "quiescent current from vdd, bias reference included, input at vcm"

[[spec]]
name = "dc_gain"
figure = "loop.gain_db"
min = 60
unit = "dB"
about = "loop gain at 0.1 Hz in the buffer connection"

[[spec]]
name = "ugb"
figure = "loop.ugb_khz"
min = 200
unit = "kHz"
about = "loop-gain unity crossing in the buffer connection into 2pF"

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 55
unit = "deg"
about = "phase margin of the buffer loop, read with a loop probe"

[[spec]]
name = "offset_sigma"
figure = "offset.vos_mv"
max = 4
unit = "mV"
about = "standard deviation of vout minus vin at vcm, 40 fixed-seed mismatch samples"
samples = 40
statistic = "sigma"
corners = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf_cold", "sf_hot", "fs_cold", "fs_hot"]
reason = "mismatch is sampled at every corner of the specification"

[[spec]]
name = "tracking"
figure = "track.err_mv"
max = 1
unit = "mV"
about = "largest magnitude of vout minus vin for vin from vin_lo to vin_hi, no mismatch"

[[spec]]
name = "area"
figure = "$top.area_um2"
max = 4000
unit = "um2"
about = "drawn area of the block"
stretch = true

[[spec]]
name = "noise"
figure = "noise.vn_uv"
max = 150
unit = "uV"
about = "integrated output noise from 1 Hz to 10 MHz in the buffer connection"
stretch = true
