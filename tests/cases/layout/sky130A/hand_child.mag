magic
tech sky130A
magscale 1 2
timestamp 1
<< metal1 >>
rect 0 0 10 20
rect 30 0 40 4
<< end >>
