magic
tech sky130A
magscale 1 2
timestamp 1
use hand_child  R
timestamp 1
transform 0 -1 100 1 0 50
box 0 0 40 20
use hand_child  M
timestamp 1
transform -1 0 300 0 1 -20
box 0 0 40 20
<< end >>
