magic
tech sky130A
magscale 1 2
timestamp 1798083931
<< checkpaint >>
rect -299 3584 2285 3712
rect -1260 -1215 2786 3584
rect -625 -1260 2484 -1215
<< nwell >>
rect 0 1236 1526 2324
<< nmos >>
rect 121 360 151 444
rect 593 360 623 444
rect 886 360 916 444
rect 1118 360 1148 444
<< pmos >>
rect 121 1912 151 2080
rect 593 1912 623 2080
rect 886 1886 916 2080
rect 1118 1912 1148 2080
<< pmoslvt >>
rect 337 1938 407 2080
rect 1334 1798 1404 2080
<< nmoslvt >>
rect 337 360 367 502
rect 1334 360 1364 642
<< ndiff >>
rect 280 490 337 502
rect 64 432 121 444
rect 64 372 76 432
rect 110 372 121 432
rect 64 360 121 372
rect 151 432 208 444
rect 151 372 162 432
rect 196 372 208 432
rect 151 360 208 372
rect 280 372 292 490
rect 326 372 337 490
rect 280 360 337 372
rect 367 490 424 502
rect 367 372 378 490
rect 412 372 424 490
rect 1277 630 1334 642
rect 367 360 424 372
rect 536 432 593 444
rect 536 372 548 432
rect 582 372 593 432
rect 536 360 593 372
rect 623 432 680 444
rect 623 372 634 432
rect 668 372 680 432
rect 623 360 680 372
rect 829 432 886 444
rect 829 372 841 432
rect 875 372 886 432
rect 829 360 886 372
rect 916 432 973 444
rect 916 372 927 432
rect 961 372 973 432
rect 916 360 973 372
rect 1061 432 1118 444
rect 1061 372 1073 432
rect 1107 372 1118 432
rect 1061 360 1118 372
rect 1148 432 1205 444
rect 1148 372 1159 432
rect 1193 372 1205 432
rect 1148 360 1205 372
rect 1277 372 1289 630
rect 1323 372 1334 630
rect 1277 360 1334 372
rect 1364 630 1421 642
rect 1364 372 1375 630
rect 1409 372 1421 630
rect 1364 360 1421 372
<< pdiff >>
rect 64 2068 121 2080
rect 64 1924 76 2068
rect 110 1924 121 2068
rect 64 1912 121 1924
rect 151 2068 208 2080
rect 151 1924 162 2068
rect 196 1924 208 2068
rect 280 2068 337 2080
rect 280 1950 292 2068
rect 326 1950 337 2068
rect 280 1938 337 1950
rect 407 2068 464 2080
rect 407 1950 418 2068
rect 452 1950 464 2068
rect 407 1938 464 1950
rect 536 2068 593 2080
rect 151 1912 208 1924
rect 536 1924 548 2068
rect 582 1924 593 2068
rect 536 1912 593 1924
rect 623 2068 680 2080
rect 623 1924 634 2068
rect 668 1924 680 2068
rect 623 1912 680 1924
rect 829 2068 886 2080
rect 829 1898 841 2068
rect 875 1898 886 2068
rect 829 1886 886 1898
rect 916 2068 973 2080
rect 916 1898 927 2068
rect 961 1898 973 2068
rect 1061 2068 1118 2080
rect 1061 1924 1073 2068
rect 1107 1924 1118 2068
rect 1061 1912 1118 1924
rect 1148 2068 1205 2080
rect 1148 1924 1159 2068
rect 1193 1924 1205 2068
rect 1148 1912 1205 1924
rect 1277 2068 1334 2080
rect 916 1886 973 1898
rect 1277 1810 1289 2068
rect 1323 1810 1334 2068
rect 1277 1798 1334 1810
rect 1404 2068 1461 2080
rect 1404 1810 1415 2068
rect 1449 1810 1461 2068
rect 1404 1798 1461 1810
<< ndiffc >>
rect 76 372 110 432
rect 162 372 196 432
rect 292 372 326 490
rect 378 372 412 490
rect 548 372 582 432
rect 634 372 668 432
rect 841 372 875 432
rect 927 372 961 432
rect 1073 372 1107 432
rect 1159 372 1193 432
rect 1289 372 1323 630
rect 1375 372 1409 630
<< pdiffc >>
rect 76 1924 110 2068
rect 162 1924 196 2068
rect 292 1950 326 2068
rect 418 1950 452 2068
rect 548 1924 582 2068
rect 634 1924 668 2068
rect 841 1898 875 2068
rect 927 1898 961 2068
rect 1073 1924 1107 2068
rect 1159 1924 1193 2068
rect 1289 1810 1323 2068
rect 1415 1810 1449 2068
<< psubdiff >>
rect 64 122 1462 146
rect 64 88 88 122
rect 1438 88 1462 122
rect 64 64 1462 88
<< nsubdiff >>
rect 64 2264 1462 2288
rect 64 2230 88 2264
rect 1438 2230 1462 2264
rect 64 2206 1462 2230
<< psubdiffcont >>
rect 88 88 1438 122
<< nsubdiffcont >>
rect 88 2230 1438 2264
<< poly >>
rect 280 2168 407 2184
rect 280 2134 296 2168
rect 330 2134 407 2168
rect 280 2118 407 2134
rect 829 2168 916 2184
rect 829 2134 845 2168
rect 879 2134 916 2168
rect 829 2118 916 2134
rect 1277 2168 1404 2184
rect 1277 2134 1293 2168
rect 1327 2134 1404 2168
rect 1277 2118 1404 2134
rect 121 2080 151 2106
rect 337 2080 407 2118
rect 593 2080 623 2106
rect 886 2080 916 2118
rect 1118 2080 1148 2106
rect 1334 2080 1404 2118
rect 337 1912 407 1938
rect 121 444 151 1912
rect 337 502 367 528
rect 593 444 623 1912
rect 886 1860 916 1886
rect 886 444 916 470
rect 1118 444 1148 1912
rect 1334 1772 1404 1798
rect 1334 642 1364 668
rect 121 322 151 360
rect 337 322 367 360
rect 121 306 367 322
rect 121 272 178 306
rect 212 272 367 306
rect 121 256 367 272
rect 593 322 623 360
rect 886 322 916 360
rect 593 306 700 322
rect 593 272 650 306
rect 684 272 700 306
rect 593 256 700 272
rect 742 306 916 322
rect 742 272 758 306
rect 792 272 916 306
rect 742 256 916 272
rect 1118 322 1148 360
rect 1334 322 1364 360
rect 1118 306 1364 322
rect 1118 272 1175 306
rect 1209 272 1364 306
rect 1118 256 1364 272
<< polycont >>
rect 296 2134 330 2168
rect 845 2134 879 2168
rect 1293 2134 1327 2168
rect 178 272 212 306
rect 650 272 684 306
rect 758 272 792 306
rect 1175 272 1209 306
<< locali >>
rect 72 2230 88 2264
rect 1438 2230 1454 2264
rect 280 2168 346 2184
rect 829 2168 895 2184
rect 1277 2168 1343 2184
rect 162 2134 296 2168
rect 330 2134 346 2168
rect 76 2068 110 2084
rect 76 1908 110 1924
rect 162 2068 196 2134
rect 280 2118 346 2134
rect 634 2134 845 2168
rect 879 2134 895 2168
rect 292 2068 326 2084
rect 292 1934 326 1950
rect 418 2068 452 2084
rect 418 1934 452 1950
rect 548 2068 582 2084
rect 76 432 110 448
rect 76 356 110 372
rect 162 432 196 1924
rect 548 1908 582 1924
rect 634 2068 668 2134
rect 829 2118 895 2134
rect 1159 2134 1293 2168
rect 1327 2134 1343 2168
rect 162 356 196 372
rect 292 490 326 506
rect 292 356 326 372
rect 378 490 412 506
rect 378 356 412 372
rect 548 432 582 448
rect 548 356 582 372
rect 634 432 668 1924
rect 841 2068 875 2084
rect 841 1882 875 1898
rect 927 2068 961 2084
rect 1073 2068 1107 2084
rect 1073 1908 1107 1924
rect 1159 2068 1193 2134
rect 1277 2118 1343 2134
rect 927 1882 961 1898
rect 634 356 668 372
rect 841 432 875 448
rect 841 356 875 372
rect 927 432 961 448
rect 927 356 961 372
rect 1073 432 1107 448
rect 1073 356 1107 372
rect 1159 432 1193 1924
rect 1289 2068 1323 2084
rect 1289 1794 1323 1810
rect 1415 2068 1449 2084
rect 1415 1794 1449 1810
rect 1159 356 1193 372
rect 1289 630 1323 646
rect 1289 356 1323 372
rect 1375 630 1409 646
rect 1375 356 1409 372
rect 162 306 228 322
rect 162 272 178 306
rect 212 272 228 306
rect 162 256 228 272
rect 634 306 700 322
rect 634 272 650 306
rect 684 272 700 306
rect 634 256 700 272
rect 742 306 808 322
rect 742 272 758 306
rect 792 272 808 306
rect 742 256 808 272
rect 1159 306 1225 322
rect 1159 272 1175 306
rect 1209 272 1225 306
rect 1159 256 1225 272
rect 72 88 88 122
rect 1438 88 1454 122
<< viali >>
rect 88 2230 1438 2264
rect 76 1924 110 2068
rect 292 1950 326 2068
rect 418 1950 452 2068
rect 76 372 110 432
rect 548 1924 582 2068
rect 292 372 326 490
rect 378 372 412 490
rect 548 372 582 432
rect 841 1898 875 2068
rect 927 1898 961 2068
rect 1073 1924 1107 2068
rect 841 372 875 432
rect 927 372 961 432
rect 1073 372 1107 432
rect 1289 1810 1323 2068
rect 1415 1810 1449 2068
rect 1289 372 1323 630
rect 1375 372 1409 630
rect 178 272 212 306
rect 650 272 684 306
rect 758 272 792 306
rect 1175 272 1209 306
rect 88 88 1438 122
<< metal1 >>
rect 64 2273 1462 2279
rect 64 2221 67 2273
rect 119 2264 539 2273
rect 591 2264 1064 2273
rect 1116 2264 1462 2273
rect 1438 2230 1462 2264
rect 119 2221 539 2230
rect 591 2221 1064 2230
rect 1116 2221 1462 2230
rect 64 2215 1462 2221
rect 70 2068 116 2215
rect 70 1924 76 2068
rect 110 1924 116 2068
rect 286 2181 404 2187
rect 286 2129 346 2181
rect 398 2129 404 2181
rect 286 2123 404 2129
rect 286 2068 332 2123
rect 286 1950 292 2068
rect 326 1950 332 2068
rect 286 1938 332 1950
rect 412 2068 458 2080
rect 412 1950 418 2068
rect 452 1950 458 2068
rect 70 1912 116 1924
rect 412 1252 458 1950
rect 542 2068 588 2215
rect 542 1924 548 2068
rect 582 1924 588 2068
rect 542 1912 588 1924
rect 835 2181 933 2187
rect 835 2129 875 2181
rect 927 2129 933 2181
rect 835 2123 933 2129
rect 835 2068 881 2123
rect 835 1898 841 2068
rect 875 1898 881 2068
rect 835 1886 881 1898
rect 921 2068 967 2080
rect 921 1898 927 2068
rect 961 1898 967 2068
rect 1067 2068 1113 2215
rect 1067 1924 1073 2068
rect 1107 1924 1113 2068
rect 1067 1912 1113 1924
rect 1283 2181 1401 2187
rect 1283 2129 1343 2181
rect 1395 2129 1401 2181
rect 1283 2123 1401 2129
rect 1283 2068 1329 2123
rect 921 1252 967 1898
rect 1283 1810 1289 2068
rect 1323 1810 1329 2068
rect 1283 1798 1329 1810
rect 1409 2068 1455 2080
rect 1409 1810 1415 2068
rect 1449 1810 1455 2068
rect 1409 1252 1455 1810
rect 372 1246 1455 1252
rect 372 1194 967 1246
rect 1019 1194 1455 1246
rect 372 1188 1455 1194
rect 286 490 332 502
rect 70 432 116 444
rect 70 372 76 432
rect 110 372 116 432
rect 70 137 116 372
rect 286 372 292 490
rect 326 372 332 490
rect 163 315 227 321
rect 163 263 169 315
rect 221 263 227 315
rect 163 257 227 263
rect 286 229 332 372
rect 372 490 418 1188
rect 372 372 378 490
rect 412 372 418 490
rect 372 360 418 372
rect 542 432 588 444
rect 542 372 548 432
rect 582 372 588 432
rect 286 223 404 229
rect 286 171 346 223
rect 398 171 404 223
rect 286 165 404 171
rect 542 137 588 372
rect 835 432 881 444
rect 835 372 841 432
rect 875 372 881 432
rect 635 315 699 321
rect 635 263 641 315
rect 693 263 699 315
rect 635 257 699 263
rect 743 315 807 321
rect 743 263 749 315
rect 801 263 807 315
rect 743 257 807 263
rect 835 229 881 372
rect 921 432 967 1188
rect 1283 630 1329 642
rect 921 372 927 432
rect 961 372 967 432
rect 921 360 967 372
rect 1067 432 1113 444
rect 1067 372 1073 432
rect 1107 372 1113 432
rect 835 223 933 229
rect 835 171 875 223
rect 927 171 933 223
rect 835 165 933 171
rect 1067 137 1113 372
rect 1283 372 1289 630
rect 1323 372 1329 630
rect 1160 315 1224 321
rect 1160 263 1166 315
rect 1218 263 1224 315
rect 1160 257 1224 263
rect 1283 229 1329 372
rect 1369 630 1415 1188
rect 1369 372 1375 630
rect 1409 372 1415 630
rect 1369 360 1415 372
rect 1283 223 1401 229
rect 1283 171 1343 223
rect 1395 171 1401 223
rect 1283 165 1401 171
rect 64 131 1462 137
rect 64 79 67 131
rect 119 122 539 131
rect 591 122 1064 131
rect 1116 122 1462 131
rect 1438 88 1462 122
rect 119 79 539 88
rect 591 79 1064 88
rect 1116 79 1462 88
rect 64 73 1462 79
<< via1 >>
rect 67 2264 119 2273
rect 539 2264 591 2273
rect 1064 2264 1116 2273
rect 67 2230 88 2264
rect 88 2230 119 2264
rect 539 2230 591 2264
rect 1064 2230 1116 2264
rect 67 2221 119 2230
rect 539 2221 591 2230
rect 1064 2221 1116 2230
rect 346 2129 398 2181
rect 875 2129 927 2181
rect 1343 2129 1395 2181
rect 967 1194 1019 1246
rect 169 306 221 315
rect 169 272 178 306
rect 178 272 212 306
rect 212 272 221 306
rect 169 263 221 272
rect 346 171 398 223
rect 641 306 693 315
rect 641 272 650 306
rect 650 272 684 306
rect 684 272 693 306
rect 641 263 693 272
rect 749 306 801 315
rect 749 272 758 306
rect 758 272 792 306
rect 792 272 801 306
rect 749 263 801 272
rect 875 171 927 223
rect 1166 306 1218 315
rect 1166 272 1175 306
rect 1175 272 1209 306
rect 1209 272 1218 306
rect 1166 263 1218 272
rect 1343 171 1395 223
rect 67 122 119 131
rect 539 122 591 131
rect 1064 122 1116 131
rect 67 88 88 122
rect 88 88 119 122
rect 539 88 591 122
rect 1064 88 1116 122
rect 67 79 119 88
rect 539 79 591 88
rect 1064 79 1116 88
<< metal2 >>
rect 56 2275 130 2284
rect 56 2219 65 2275
rect 121 2219 130 2275
rect 56 2210 130 2219
rect 528 2275 602 2284
rect 528 2219 537 2275
rect 593 2219 602 2275
rect 528 2210 602 2219
rect 340 2181 404 2187
rect 340 2129 346 2181
rect 398 2129 404 2181
rect 340 797 404 2129
rect 869 2181 933 2187
rect 869 2129 875 2181
rect 927 2129 933 2181
rect 869 2055 933 2129
rect 869 1999 873 2055
rect 929 1999 933 2055
rect 869 1990 933 1999
rect 961 1246 1025 2452
rect 1053 2275 1127 2284
rect 1053 2219 1062 2275
rect 1118 2219 1127 2275
rect 1053 2210 1127 2219
rect 961 1194 967 1246
rect 1019 1194 1025 1246
rect 961 1188 1025 1194
rect 1337 2181 1401 2187
rect 1337 2129 1343 2181
rect 1395 2129 1401 2181
rect 340 741 344 797
rect 400 741 404 797
rect 158 317 232 326
rect 158 261 167 317
rect 223 261 232 317
rect 158 252 232 261
rect 340 223 404 741
rect 1337 1057 1401 2129
rect 1337 1001 1341 1057
rect 1397 1001 1401 1057
rect 869 537 933 546
rect 869 481 873 537
rect 929 481 933 537
rect 630 315 704 326
rect 630 263 641 315
rect 693 263 704 315
rect 630 252 704 263
rect 738 315 812 326
rect 738 263 749 315
rect 801 263 812 315
rect 738 252 812 263
rect 340 171 346 223
rect 398 171 404 223
rect 340 165 404 171
rect 56 133 130 142
rect 56 77 65 133
rect 121 77 130 133
rect 56 68 130 77
rect 528 133 602 142
rect 528 77 537 133
rect 593 77 602 133
rect 528 68 602 77
rect 635 0 699 252
rect 743 0 807 252
rect 869 223 933 481
rect 1155 315 1229 326
rect 1155 263 1166 315
rect 1218 263 1229 315
rect 1155 252 1229 263
rect 869 171 875 223
rect 927 171 933 223
rect 869 165 933 171
rect 1053 133 1127 142
rect 1053 77 1062 133
rect 1118 77 1127 133
rect 1053 68 1127 77
rect 1160 0 1224 252
rect 1337 223 1401 1001
rect 1337 171 1343 223
rect 1395 171 1401 223
rect 1337 165 1401 171
<< via2 >>
rect 65 2273 121 2275
rect 65 2221 67 2273
rect 67 2221 119 2273
rect 119 2221 121 2273
rect 65 2219 121 2221
rect 537 2273 593 2275
rect 537 2221 539 2273
rect 539 2221 591 2273
rect 591 2221 593 2273
rect 537 2219 593 2221
rect 873 1999 929 2055
rect 1062 2273 1118 2275
rect 1062 2221 1064 2273
rect 1064 2221 1116 2273
rect 1116 2221 1118 2273
rect 1062 2219 1118 2221
rect 344 741 400 797
rect 167 315 223 317
rect 167 263 169 315
rect 169 263 221 315
rect 221 263 223 315
rect 167 261 223 263
rect 1341 1001 1397 1057
rect 873 481 929 537
rect 65 131 121 133
rect 65 79 67 131
rect 67 79 119 131
rect 119 79 121 131
rect 65 77 121 79
rect 537 131 593 133
rect 537 79 539 131
rect 539 79 591 131
rect 591 79 593 131
rect 537 77 593 79
rect 1062 131 1118 133
rect 1062 79 1064 131
rect 1064 79 1116 131
rect 1116 79 1118 131
rect 1062 77 1118 79
<< metal3 >>
rect 0 2275 1526 2307
rect 0 2219 65 2275
rect 121 2219 537 2275
rect 593 2219 1062 2275
rect 1118 2219 1526 2275
rect 0 2187 1526 2219
rect 0 2055 1526 2127
rect 0 1999 873 2055
rect 929 1999 1526 2055
rect 0 1927 1526 1999
rect 0 1057 1526 1129
rect 0 1001 1341 1057
rect 1397 1001 1526 1057
rect 0 929 1526 1001
rect 0 797 1526 869
rect 0 741 344 797
rect 400 741 1526 797
rect 0 669 1526 741
rect 0 537 1526 609
rect 0 481 873 537
rect 929 481 1526 537
rect 0 409 1526 481
rect 0 317 1526 349
rect 0 261 167 317
rect 223 261 1526 317
rect 0 229 1526 261
rect 0 133 1526 165
rect 0 77 65 133
rect 121 77 537 133
rect 593 77 1062 133
rect 1118 77 1526 133
rect 0 45 1526 77
<< labels >>
rlabel metal2 961 1188 1025 2452 0 bot
port 1 nsew signal bidirectional
rlabel metal3 0 669 1526 869 0 vin
port 2 nsew signal bidirectional
rlabel metal3 0 1927 1526 2127 0 vrefp
port 3 nsew signal bidirectional
rlabel metal3 0 409 1526 609 0 vrefn
port 4 nsew signal bidirectional
rlabel metal3 0 929 1526 1129 0 vcm
port 5 nsew signal bidirectional
rlabel metal2 635 0 699 326 0 p
port 6 nsew signal input
rlabel metal2 743 0 807 326 0 n
port 7 nsew signal input
rlabel metal2 1160 0 1224 326 0 m
port 8 nsew signal input
rlabel metal3 0 229 1526 349 0 sample
port 9 nsew signal input
rlabel metal3 0 2187 1526 2307 0 vdd
port 10 nsew power bidirectional
rlabel metal3 0 45 1526 165 0 vss
port 11 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1526 2452
<< end >>
