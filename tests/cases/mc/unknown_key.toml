[[spec]]
name = "dnl"
figure = "linearity.dnl_max"
limit = 0.9
