include = "tests/cases/mc/limits.toml"

[library]
cells = ["bridge_dac"]
layout = "build/sky130A/mag/{cell}.mag"

[[bench]]
name = "linearity"
deck = "build/sky130A/benches/linearity.spice"
post = "tclsh benches/linearity_post.tcl"

[spice]
init = [
    "set num_threads=1",
]

# A row of another bench may hold values that the summary does not read
[[spec]]
name = "settle"
figure = "convert.msb_settle_ns"
max = 5.0
corners = ["tt"]
at = {temp = [-40, 125]}

[[spec]]
name = "dnl"
cell = "bridge_dac"
figure = "linearity.dnl_max"
max = 0.9  # LSB at 11 bits
unit = 'LSB'
about = "largest |DNL| after HBRM, \"worst\" code"
