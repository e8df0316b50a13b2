
[[spec]]
name = "dc_gain"
figure = "loop.gain_db"
min = 60
unit = "dB"

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 55
unit = "deg"
corners = ["ss_cold"]
