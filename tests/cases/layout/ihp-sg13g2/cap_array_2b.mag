magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798083930
<< checkpaint >>
rect -2000 -1676 9288 9764
rect -1960 -1980 9248 -1676
rect 581 -1985 7630 -1980
rect 3302 -2000 7630 -1985
<< metal2 >>
rect 2487 4310 2539 4319
rect 2487 178 2539 4270
rect 2487 117 2539 126
rect 2581 2392 2633 2401
rect 2581 76 2633 2352
rect 4309 2392 4361 2401
rect 4309 178 4361 2352
rect 4309 117 4361 126
rect 2581 15 2633 24
<< via2 >>
rect 2487 4270 2539 4310
rect 2487 126 2539 178
rect 2581 2352 2633 2392
rect 4309 2352 4361 2392
rect 4309 126 4361 178
rect 2581 24 2633 76
<< metal3 >>
rect 0 4432 7288 7764
rect 0 4148 1866 4432
rect 1986 4310 2548 4312
rect 1986 4270 2487 4310
rect 2539 4270 2548 4310
rect 1986 4268 2548 4270
rect 2668 4148 7288 4432
rect 0 2514 7288 4148
rect 0 2230 1866 2514
rect 1986 2392 2642 2394
rect 1986 2352 2581 2392
rect 2633 2352 2642 2392
rect 1986 2350 2642 2352
rect 2762 2230 3688 2514
rect 3808 2392 4370 2394
rect 3808 2352 4309 2392
rect 4361 2352 4370 2392
rect 3808 2350 4370 2352
rect 4490 2230 7288 2514
rect 0 324 7288 2230
rect 40 178 7248 182
rect 40 126 2487 178
rect 2539 126 4309 178
rect 4361 126 7248 178
rect 40 122 7248 126
rect 40 76 7248 80
rect 40 24 2581 76
rect 2633 24 7248 76
rect 40 20 7248 24
<< metal6 >>
rect 5142 5263 5466 5686
rect 2733 4935 5630 5263
rect 5142 3345 5630 4935
rect 2733 3017 5630 3345
rect 5142 2594 5630 3017
rect 5302 0 5630 2594
use cap_unit_dummy  XU_0_0
timestamp 1798083930
transform 1 0 911 0 1 1263
box -755 -1003 747 747
use cap_unit_dummy  XU_0_1
timestamp 1798083930
transform 1 0 2733 0 1 1263
box -755 -1003 747 747
use cap_unit_dummy  XU_0_2
timestamp 1798083930
transform 1 0 4555 0 1 1263
box -755 -1003 747 747
use cap_unit_dummy  XU_0_3
timestamp 1798083930
transform 1 0 6377 0 1 1263
box -755 -1003 747 747
use cap_unit_dummy  XU_1_0
timestamp 1798083930
transform 1 0 911 0 1 3181
box -755 -1003 747 747
use cap_unit  XU_1_1
timestamp 1798083930
transform 1 0 2733 0 1 3181
box -755 -847 747 747
use cap_unit  XU_1_2
timestamp 1798083930
transform 1 0 4555 0 1 3181
box -755 -847 747 747
use cap_unit_dummy  XU_1_3
timestamp 1798083930
transform 1 0 6377 0 1 3181
box -755 -1003 747 747
use cap_unit_dummy  XU_2_0
timestamp 1798083930
transform 1 0 911 0 1 5099
box -755 -1003 747 747
use cap_unit  XU_2_1
timestamp 1798083930
transform 1 0 2733 0 1 5099
box -755 -847 747 747
use cap_unit  XU_2_2
timestamp 1798083930
transform 1 0 4555 0 1 5099
box -755 -847 747 747
use cap_unit_dummy  XU_2_3
timestamp 1798083930
transform 1 0 6377 0 1 5099
box -755 -1003 747 747
use cap_unit_dummy  XU_3_0
timestamp 1798083930
transform 1 0 911 0 1 7017
box -755 -1003 747 747
use cap_unit_dummy  XU_3_1
timestamp 1798083930
transform 1 0 2733 0 1 7017
box -755 -1003 747 747
use cap_unit_dummy  XU_3_2
timestamp 1798083930
transform 1 0 4555 0 1 7017
box -755 -1003 747 747
use cap_unit_dummy  XU_3_3
timestamp 1798083930
transform 1 0 6377 0 1 7017
box -755 -1003 747 747
<< labels >>
rlabel metal3 40 122 7248 182 0 bot[1]
port 2 nsew signal bidirectional
rlabel metal3 40 20 7248 80 0 bot[0]
port 3 nsew signal bidirectional
rlabel metal6 5302 0 5630 328 0 top
port 1 nsew signal bidirectional
rlabel metal3 0 7684 80 7764 0 vss
port 4 nsew ground bidirectional
<< end >>
