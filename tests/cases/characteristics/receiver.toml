include = "tests/cases/characteristics/receiver.limits.toml"

[[spec]]
name = "stage1_current"
figure = "lna.ic1_ma"
min = 4.0
max = 6.0
unit = "mA"
about = "stage-1 current"

[[spec]]
name = "band_gain"
figure = "rx.cg_db"
min = 12
unit = "dB"
at = {f_rf = ["78g", "88g"]}
about = "conversion gain at the band edges"
