# Limits of the summary tests
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "ratio_margin"
cell = "bridge_dac"
figure = "linearity.margin"
min = 1.05
about = "ratio margin"

[[spec]]
name = "ratio_margin_mc"
cell = "bridge_dac"
figure = "linearity.margin"
min = 1.05
samples = 30
statistic = "3sigma"
about = "ratio margin at 3 sigma over mismatch"

[[spec]]
name = "dnl_mc"
cell = "bridge_dac"
figure = "linearity.dnl_max"
max = 0.9
unit = "LSB"
samples = 30
about = "largest |DNL| after HBRM, every mismatch sample"

[[spec]]
name = "rom_pattern"
cell = "rom"
figure = "read.errors"
max = 0
