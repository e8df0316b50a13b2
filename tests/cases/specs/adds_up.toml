include = ["tests/cases/specs/parts/two_corners.toml", "tests/cases/specs/parts/gain_rows.toml"]
kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "iq"
figure = "op.iq_ua"
max = 0.8
unit = "uA"
