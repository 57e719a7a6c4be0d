# Made-up limits for the results table's tests

kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.71
temp = 125

[[corner]]
name = "ff"
process = "ff"
vdd = 1.89
temp = -40

[[spec]]
name = "gain"
figure = "osc.gain_db"
min = 10
unit = "dB"
about = "Small-signal gain (transistors, oscillator bench)"

[[spec]]
name = "spur"
figure = "model.spur_dbc"
max = -40
unit = "dBc"
about = "Worst spur (model)"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 30
unit = "mW"
corners = ["tt"]
reason = "typical corner only"
about = "Supply power (transistors, loop run)"

[[spec]]
name = "slack"
figure = "flow.slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
reason = "the flow times its own corners"
about = "Worst setup slack"
