# Made-up drawn-block configuration for the results table's tests
kind = "analog"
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
name = "offset"
figure = "pump.offset_ps"
max = 15
unit = "ps"
samples = 3
corners = ["tt"]
reason = "ss and ff are judged in demo.toml"
about = "Static offset, pump drawn and extracted (pump bench)"
