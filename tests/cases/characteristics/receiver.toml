include = "tests/cases/characteristics/receiver.limits.toml"

[[spec]]
name = "stage1_current"
figure = "lna.ic1_ma"
min = 4.0
max = 6.0
unit = "mA"
about = "stage-1 current"
