magic
tech sky130A
magscale 1 2
timestamp 1798083931
<< checkpaint >>
rect -1554 -2454 1488 2454
<< metal3 >>
rect -294 32 228 1194
rect -294 -32 -288 32
rect -224 -32 228 32
rect -294 -1194 228 -32
<< via3 >>
rect -288 -32 -224 32
<< mimcap >>
rect -200 1126 200 1166
rect -200 -1126 -160 1126
rect 160 -1126 200 1126
rect -200 -1166 200 -1126
<< mimcapcontact >>
rect -160 -1126 160 1126
<< metal4 >>
rect -289 32 -223 1194
rect -289 -32 -288 32
rect -224 -32 -223 32
rect -289 -1194 -223 -32
rect -161 1126 161 1127
rect -161 -1126 -160 1126
rect 160 -1126 161 1126
rect -161 -1127 161 -1126
<< labels >>
rlabel metal4 -289 -1194 -223 1194 0 bot
port 2 nsew signal bidirectional
rlabel metal4 -160 -1126 160 1126 0 top
port 1 nsew signal bidirectional
<< end >>
