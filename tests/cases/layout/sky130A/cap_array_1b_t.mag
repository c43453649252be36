magic
tech sky130A
magscale 1 2
timestamp 1798083931
<< checkpaint >>
rect -1260 -940 3966 5192
rect -1220 -1240 3926 -940
rect -458 -1242 2499 -1240
rect -458 -1260 2262 -1242
<< metal1 >>
rect 1187 2316 1239 2322
rect 1107 1352 1159 1358
rect 1107 176 1159 1300
rect 1107 118 1159 124
rect 1187 76 1239 2264
rect 1187 18 1239 24
<< via1 >>
rect 1187 2264 1239 2316
rect 1107 1300 1159 1352
rect 1107 124 1159 176
rect 1187 24 1239 76
<< metal2 >>
rect 0 2374 2706 3932
rect 0 2206 964 2374
rect 1020 2316 1245 2318
rect 1020 2264 1187 2316
rect 1239 2264 1245 2316
rect 1020 2262 1245 2264
rect 1301 2206 2706 2374
rect 0 1410 2706 2206
rect 0 1242 964 1410
rect 1020 1352 1165 1354
rect 1020 1300 1107 1352
rect 1159 1300 1165 1352
rect 1020 1298 1165 1300
rect 1221 1242 2706 1410
rect 0 320 2706 1242
rect 40 176 2666 180
rect 40 124 1107 176
rect 1159 124 2666 176
rect 40 120 2666 124
rect 40 76 2666 80
rect 40 24 1187 76
rect 1239 24 2666 76
rect 40 20 2666 24
<< metal4 >>
rect 802 2539 1353 2739
rect 802 1775 1002 2539
rect 802 1575 1353 1775
rect 802 0 1002 1575
use cap_unit_dummy  XU_0_0
timestamp 1798083931
transform 1 0 451 0 1 711
box -333 -391 329 329
use cap_unit_dummy  XU_0_1
timestamp 1798083931
transform 1 0 1353 0 1 711
box -333 -391 329 329
use cap_unit_dummy  XU_0_2
timestamp 1798083931
transform 1 0 2255 0 1 711
box -333 -391 329 329
use cap_unit_dummy  XU_1_0
timestamp 1798083931
transform 1 0 451 0 1 1675
box -333 -391 329 329
use cap_unit  XU_1_1
timestamp 1798083931
transform 1 0 1353 0 1 1675
box -333 -382 329 329
use cap_unit_dummy  XU_1_2
timestamp 1798083931
transform 1 0 2255 0 1 1675
box -333 -391 329 329
use cap_unit_dummy  XU_2_0
timestamp 1798083931
transform 1 0 451 0 1 2639
box -333 -391 329 329
use cap_unit  XU_2_1
timestamp 1798083931
transform 1 0 1353 0 1 2639
box -333 -382 329 329
use cap_unit_dummy  XU_2_2
timestamp 1798083931
transform 1 0 2255 0 1 2639
box -333 -391 329 329
use cap_unit_dummy  XU_3_0
timestamp 1798083931
transform 1 0 451 0 1 3603
box -333 -391 329 329
use cap_unit_dummy  XU_3_1
timestamp 1798083931
transform 1 0 1353 0 1 3603
box -333 -391 329 329
use cap_unit_dummy  XU_3_2
timestamp 1798083931
transform 1 0 2255 0 1 3603
box -333 -391 329 329
<< labels >>
rlabel metal2 40 120 2666 180 0 bot[0]
port 2 nsew signal bidirectional
rlabel metal2 40 20 2666 80 0 term
port 3 nsew signal bidirectional
rlabel metal4 802 0 1002 200 0 top
port 1 nsew signal bidirectional
rlabel metal2 0 3852 80 3932 0 vss
port 4 nsew ground bidirectional
<< end >>
