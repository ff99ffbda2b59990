# Report excerpt for the datasheet tests: limits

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
temp = 105

[[corner]]
name = "fast"
process = "ff"
vdd = 1.89
temp = -40

[[spec]]
name = "vco_low_edge"
figure = "vco.fmin_ghz"
max = 3.00
unit = "GHz"
about = "Lowest band reaches 3.00 GHz"

[[spec]]
name = "dtc_range"
figure = "dtc.range_ps"
min = 700
unit = "ps"
about = "DTC full-scale range"

[[spec]]
name = "jitter"
figure = "model.jitter_ps"
max = 1.5
unit = "ps"
corners = ["slow"]
reason = "the specification states integrated jitter at the slow corner"
about = "Integrated random jitter, estimate"

[[spec]]
name = "jitter_stretch"
figure = "model.jitter_ps"
max = 1.2
unit = "ps"
stretch = true
about = "Integrated random jitter, stretch"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
unit = "checks"
corners = ["tt"]
reason = "the logic bench runs RTL, on which no corner bears"
about = "Self-checking logic bench failures"
