magic
tech sky130A
magscale 1 2
timestamp 1798083931
<< checkpaint >>
rect -1260 -1040 3966 5092
rect -1220 -1240 3926 -1040
rect -153 -1242 3164 -1240
rect 444 -1260 3164 -1242
<< metal1 >>
rect 1107 1252 1159 1258
rect 1107 76 1159 1200
rect 1107 18 1159 24
<< via1 >>
rect 1107 1200 1159 1252
rect 1107 24 1159 76
<< metal2 >>
rect 0 1310 2706 3832
rect 0 1142 964 1310
rect 1020 1252 1165 1254
rect 1020 1200 1107 1252
rect 1159 1200 1165 1252
rect 1020 1198 1165 1200
rect 1221 1142 2706 1310
rect 0 220 2706 1142
rect 40 76 2666 80
rect 40 24 1107 76
rect 1159 24 2666 76
rect 40 20 2666 24
<< metal4 >>
rect 1353 2439 1904 2639
rect 1704 1675 1904 2439
rect 1353 1475 1904 1675
rect 1704 0 1904 1475
use cap_unit_dummy  XU_0_0
timestamp 1798083931
transform 1 0 451 0 1 611
box -333 -391 329 329
use cap_unit_dummy  XU_0_1
timestamp 1798083931
transform 1 0 1353 0 1 611
box -333 -391 329 329
use cap_unit_dummy  XU_0_2
timestamp 1798083931
transform 1 0 2255 0 1 611
box -333 -391 329 329
use cap_unit_dummy  XU_1_0
timestamp 1798083931
transform 1 0 451 0 1 1575
box -333 -391 329 329
use cap_unit  XU_1_1
timestamp 1798083931
transform 1 0 1353 0 1 1575
box -333 -382 329 329
use cap_unit_dummy  XU_1_2
timestamp 1798083931
transform 1 0 2255 0 1 1575
box -333 -391 329 329
use cap_unit_dummy  XU_2_0
timestamp 1798083931
transform 1 0 451 0 1 2539
box -333 -391 329 329
use cap_unit  XU_2_1
timestamp 1798083931
transform 1 0 1353 0 1 2539
box -333 -382 329 329
use cap_unit_dummy  XU_2_2
timestamp 1798083931
transform 1 0 2255 0 1 2539
box -333 -391 329 329
use cap_unit_dummy  XU_3_0
timestamp 1798083931
transform 1 0 451 0 1 3503
box -333 -391 329 329
use cap_unit_dummy  XU_3_1
timestamp 1798083931
transform 1 0 1353 0 1 3503
box -333 -391 329 329
use cap_unit_dummy  XU_3_2
timestamp 1798083931
transform 1 0 2255 0 1 3503
box -333 -391 329 329
<< labels >>
rlabel metal2 40 20 2666 80 0 bot[0]
port 2 nsew signal bidirectional
rlabel metal4 1704 0 1904 200 0 top
port 1 nsew signal bidirectional
rlabel metal2 0 3752 80 3832 0 vss
port 3 nsew ground bidirectional
<< end >>
