# Report excerpt for the datasheet tests: configuration

include = "tests/cases/datasheet_limits.toml"
name = "lobbyclock"

[library]
cells = ["vco", "div2", "dtc"]
schematic = "spice/{cell}.spice"

[[cell]]
name = "div2"
layout = "build/div2.gds"

[[spec]]
name = "pfd_reset_pulse"
figure = "pfd.reset_pulse_ps"
min = 150
max = 250
unit = "ps"
about = "Detector up and down pulse width with aligned inputs"

[[bench]]
name = "vco"
deck = "tests/cases/datasheet_vco.sp"

[[bench]]
name = "dtc"
deck = "tests/cases/datasheet_dtc.sp"

[[bench]]
name = "pfd"
deck = "tests/cases/datasheet_dtc.sp"

[[bench]]
name = "model"
command = "python3 benches/loop.py --model"
cell = ["vco", "div2", "dtc"]

[[bench]]
name = "logic"
command = "make -s bist"
no_corners = "the logic bench runs the RTL around a real-number plant, on which no corner bears"
