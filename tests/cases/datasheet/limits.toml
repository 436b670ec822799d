# Datasheet test case: corners and rows

kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {vdd_logic = 1.2}

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 3.0
temp = -40
res = "wcs"
cap = "wcs"
params = {vdd_logic = 1.08}

[[spec]]
name = "dnl_major_carries"
about = "Differential DNL at the 31 major carries"
figure = "dnl.carry_max_lsb"
unit = "LSB"
max = 0.5
samples = 3

[[spec]]
name = "sfdr"
about = "SFDR of the full-scale sine"
figure = "sine.sfdr_dbc"
unit = "dBc"
min = 60

[[spec]]
name = "model_agreement"
about = "Model against extracted transistors"
figure = "agree.max_error_lsb"
unit = "LSB"
max = 0.2

[[spec]]
name = "glitch_stretch"
about = "Mid-scale glitch impulse"
figure = "glitch.impulse_pvs"
unit = "pV*s"
max = 1
stretch = true
corners = ["tt"]

[[spec]]
name = "flow_setup_slack"
about = "Flow setup slack"
figure = "flow.setup_slack_ns"
unit = "ns"
min = 0
corners = ["tt"]

[[spec]]
name = "flow_hold_slack"
about = "Flow hold slack"
figure = "flow.hold_slack_ns"
unit = "ns"
min = 0
corners = ["tt"]
