[[spec]]
name = "dnl"
figure = "linearity.dnl_max"
max = [0.9]
