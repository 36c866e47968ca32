# small configuration for tests/datasheet.test
include = "datasheet_limits.toml"

[library]
cells = [
    "ota",
    "bias",
]

[[spec]]
name = "qfg"
figure = "main.qfg_dist_mv"
min = -2
max = 2
unit = "mV"
about = "QFG distance"   # a comment
