[[spec]]
name = "ratio_margin"
figure = "linearity.margin"
min = "1.05"
