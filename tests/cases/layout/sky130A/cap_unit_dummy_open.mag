magic
tech sky130A
magscale 1 2
timestamp 1798083930
<< checkpaint >>
rect -1589 939 1589 1589
rect -1593 -1589 1589 939
rect -1593 -1637 1109 -1589
rect -1589 -1651 1109 -1637
<< metal2 >>
rect -333 -377 -324 -321
rect -268 -377 -259 -321
<< via2 >>
rect -324 -377 -268 -321
<< metal3 >>
rect -329 -321 329 329
rect -329 -377 -324 -321
rect -268 -377 -221 -321
rect -329 -385 -221 -377
rect -157 -329 329 -321
rect -157 -385 -151 -329
rect -329 -391 -151 -385
<< mimcap >>
rect -301 261 301 301
rect -301 -261 -261 261
rect 261 -261 301 261
rect -301 -301 301 -261
<< mimcapcontact >>
rect -261 -261 261 261
<< metal4 >>
rect -262 261 262 262
rect -262 -261 -261 261
rect 261 -261 262 261
rect -262 -262 262 -261
rect -222 -321 -156 -262
rect -222 -385 -221 -321
rect -157 -385 -156 -321
rect -222 -386 -156 -385
<< labels >>
rlabel metal4 -237 -237 237 237 0 vss
port 1 nsew ground bidirectional
<< end >>
