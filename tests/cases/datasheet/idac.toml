include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "hold_margin"
about = "Enables reach the latches after CLKA has closed them"
figure = "function.hold_margin_ns"
unit = "ns"
min = 0.5

[[spec]]
name = "setup_margin"
about = "Enables reach the latches before CLKA opens them"
figure = "function.setup_margin_ns"
unit = "ns"
min = 1.0

[[spec]]
name = "full_scale_current"
about = "Steered full-scale current"
figure = "dnl.full_scale_ma"
unit = "mA"
min = 2.005
max = 2.087
samples = 2
