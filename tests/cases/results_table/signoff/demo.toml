# Made-up configuration for the results table's tests
include = "signoff/demo.limits.toml"

[[spec]]
name = "offset"
figure = "pump.offset_ps"
max = 15
unit = "ps"
samples = 3
corners = ["ss", "ff"]
reason = "tt is judged in pump.toml"
about = "Static offset (transistors, pump bench)"
