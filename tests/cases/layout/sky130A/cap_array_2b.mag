magic
tech sky130A
magscale 1 2
timestamp 1798083930
<< checkpaint >>
rect -1260 -940 4868 5192
rect -1220 -1240 4828 -940
rect -73 -1242 4066 -1240
rect 1346 -1260 4066 -1242
<< metal1 >>
rect 1107 2316 1159 2322
rect 1107 176 1159 2264
rect 1107 118 1159 124
rect 1187 1352 1239 1358
rect 1187 76 1239 1300
rect 2009 1352 2061 1358
rect 2009 176 2061 1300
rect 2009 118 2061 124
rect 1187 18 1239 24
<< via1 >>
rect 1107 2264 1159 2316
rect 1107 124 1159 176
rect 1187 1300 1239 1352
rect 2009 1300 2061 1352
rect 2009 124 2061 176
rect 1187 24 1239 76
<< metal2 >>
rect 0 2374 3608 3932
rect 0 2206 964 2374
rect 1020 2316 1165 2318
rect 1020 2264 1107 2316
rect 1159 2264 1165 2316
rect 1020 2262 1165 2264
rect 1221 2206 3608 2374
rect 0 1410 3608 2206
rect 0 1242 964 1410
rect 1020 1352 1245 1354
rect 1020 1300 1187 1352
rect 1239 1300 1245 1352
rect 1020 1298 1245 1300
rect 1301 1242 1866 1410
rect 1922 1352 2067 1354
rect 1922 1300 2009 1352
rect 2061 1300 2067 1352
rect 1922 1298 2067 1300
rect 2123 1242 3608 1410
rect 0 320 3608 1242
rect 40 176 3568 180
rect 40 124 1107 176
rect 1159 124 2009 176
rect 2061 124 3568 176
rect 40 120 3568 124
rect 40 76 3568 80
rect 40 24 1187 76
rect 1239 24 3568 76
rect 40 20 3568 24
<< metal4 >>
rect 1353 2539 2806 2739
rect 2606 1775 2806 2539
rect 1353 1575 2806 1775
rect 2606 0 2806 1575
use cap_unit_dummy  XU_0_0
timestamp 1798083930
transform 1 0 451 0 1 711
box -333 -391 329 329
use cap_unit_dummy  XU_0_1
timestamp 1798083930
transform 1 0 1353 0 1 711
box -333 -391 329 329
use cap_unit_dummy  XU_0_2
timestamp 1798083930
transform 1 0 2255 0 1 711
box -333 -391 329 329
use cap_unit_dummy  XU_0_3
timestamp 1798083930
transform 1 0 3157 0 1 711
box -333 -391 329 329
use cap_unit_dummy  XU_1_0
timestamp 1798083930
transform 1 0 451 0 1 1675
box -333 -391 329 329
use cap_unit  XU_1_1
timestamp 1798083930
transform 1 0 1353 0 1 1675
box -333 -382 329 329
use cap_unit  XU_1_2
timestamp 1798083930
transform 1 0 2255 0 1 1675
box -333 -382 329 329
use cap_unit_dummy  XU_1_3
timestamp 1798083930
transform 1 0 3157 0 1 1675
box -333 -391 329 329
use cap_unit_dummy  XU_2_0
timestamp 1798083930
transform 1 0 451 0 1 2639
box -333 -391 329 329
use cap_unit  XU_2_1
timestamp 1798083930
transform 1 0 1353 0 1 2639
box -333 -382 329 329
use cap_unit  XU_2_2
timestamp 1798083930
transform 1 0 2255 0 1 2639
box -333 -382 329 329
use cap_unit_dummy  XU_2_3
timestamp 1798083930
transform 1 0 3157 0 1 2639
box -333 -391 329 329
use cap_unit_dummy  XU_3_0
timestamp 1798083930
transform 1 0 451 0 1 3603
box -333 -391 329 329
use cap_unit_dummy  XU_3_1
timestamp 1798083930
transform 1 0 1353 0 1 3603
box -333 -391 329 329
use cap_unit_dummy  XU_3_2
timestamp 1798083930
transform 1 0 2255 0 1 3603
box -333 -391 329 329
use cap_unit_dummy  XU_3_3
timestamp 1798083930
transform 1 0 3157 0 1 3603
box -333 -391 329 329
<< labels >>
rlabel metal2 40 120 3568 180 0 bot[1]
port 2 nsew signal bidirectional
rlabel metal2 40 20 3568 80 0 bot[0]
port 3 nsew signal bidirectional
rlabel metal4 2606 0 2806 200 0 top
port 1 nsew signal bidirectional
rlabel metal2 0 3852 80 3932 0 vss
port 4 nsew ground bidirectional
<< end >>
