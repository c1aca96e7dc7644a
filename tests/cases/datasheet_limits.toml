# Made-up limits for the datasheet table test, in the form of the locked file.

kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.71
temp = 0

[[corner]]
name = "fast"
process = "ff"
vdd = 1.89
temp = 85

[[spec]]
name = "settling"
figure = "settle.settle_ns"
max = 80
unit = "ns"
about = "Settling to 0.1%"

[[spec]]
name = "pm_reset"
figure = "loop.pm_reset_deg"
min = 55
unit = "deg"
about = "Phase margin, reset phase"

[[spec]]
name = "threshold_error"
figure = "trim.threshold_error_lsb"
min = -1
max = 1
unit = "LSB"
samples = 3
corners = ["slow", "fast"]
about = "Threshold error after trim"

[[spec]]
name = "offset_spread"
figure = "trim.offset_mv"
unit = "mV"
samples = 3
corners = ["slow", "fast"]
statistic = "sigma"
stretch = true
about = "Offset before trim, sigma"

[[spec]]
name = "power"
figure = "power.power_mw"
max = 1.3
unit = "mW"
corners = ["tt"]
about = "Supply power"

[[spec]]
name = "noise_cycle"
figure = "noise.cycle_uv"
unit = "uV"
stretch = true
about = "Noise per cycle"

[[spec]]
name = "noise_16"
figure = "noise.sixteen_uv"
unit = "uV"
stretch = true
about = "Noise after 16 cycles"

[[spec]]
name = "model_agreement"
figure = "model.max_error_lsb"
max = 2
unit = "LSB"
about = "Model against the transistors"

[[spec]]
name = "logic_setup_slack"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
reason = "the flow times its own Liberty corners"
about = "Logic setup slack"
