magic
tech sky130A
magscale 1 2
timestamp 1798083931
<< checkpaint >>
rect -828 3584 2091 3712
rect -1260 -1215 2124 3584
<< nwell >>
rect 0 1236 864 2324
<< nmos >>
rect 121 360 151 444
<< pmos >>
rect 121 1912 151 2080
<< pmoslvt >>
rect 337 1892 407 2080
rect 672 1702 742 2080
<< nmoslvt >>
rect 337 360 367 548
rect 672 360 702 738
<< ndiff >>
rect 615 726 672 738
rect 280 536 337 548
rect 64 432 121 444
rect 64 372 76 432
rect 110 372 121 432
rect 64 360 121 372
rect 151 432 208 444
rect 151 372 162 432
rect 196 372 208 432
rect 151 360 208 372
rect 280 372 292 536
rect 326 372 337 536
rect 280 360 337 372
rect 367 536 424 548
rect 367 372 378 536
rect 412 372 424 536
rect 367 360 424 372
rect 615 372 627 726
rect 661 372 672 726
rect 615 360 672 372
rect 702 726 759 738
rect 702 372 713 726
rect 747 372 759 726
rect 702 360 759 372
<< pdiff >>
rect 64 2068 121 2080
rect 64 1924 76 2068
rect 110 1924 121 2068
rect 64 1912 121 1924
rect 151 2068 208 2080
rect 151 1924 162 2068
rect 196 1924 208 2068
rect 151 1912 208 1924
rect 280 2068 337 2080
rect 280 1904 292 2068
rect 326 1904 337 2068
rect 280 1892 337 1904
rect 407 2068 464 2080
rect 407 1904 418 2068
rect 452 1904 464 2068
rect 407 1892 464 1904
rect 615 2068 672 2080
rect 615 1714 627 2068
rect 661 1714 672 2068
rect 615 1702 672 1714
rect 742 2068 799 2080
rect 742 1714 753 2068
rect 787 1714 799 2068
rect 742 1702 799 1714
<< ndiffc >>
rect 76 372 110 432
rect 162 372 196 432
rect 292 372 326 536
rect 378 372 412 536
rect 627 372 661 726
rect 713 372 747 726
<< pdiffc >>
rect 76 1924 110 2068
rect 162 1924 196 2068
rect 292 1904 326 2068
rect 418 1904 452 2068
rect 627 1714 661 2068
rect 753 1714 787 2068
<< psubdiff >>
rect 64 122 800 146
rect 64 88 88 122
rect 776 88 800 122
rect 64 64 800 88
<< nsubdiff >>
rect 64 2264 800 2288
rect 64 2230 88 2264
rect 776 2230 800 2264
rect 64 2206 800 2230
<< psubdiffcont >>
rect 88 88 776 122
<< nsubdiffcont >>
rect 88 2230 776 2264
<< poly >>
rect 280 2168 742 2184
rect 280 2134 296 2168
rect 330 2134 742 2168
rect 280 2118 742 2134
rect 121 2080 151 2106
rect 337 2080 407 2118
rect 672 2080 742 2118
rect 121 444 151 1912
rect 337 1866 407 1892
rect 672 1676 742 1702
rect 672 738 702 764
rect 337 548 367 574
rect 121 322 151 360
rect 337 322 367 360
rect 672 322 702 360
rect 121 306 367 322
rect 121 272 178 306
rect 212 272 367 306
rect 121 256 367 272
rect 528 306 702 322
rect 528 272 544 306
rect 578 272 702 306
rect 528 256 702 272
<< polycont >>
rect 296 2134 330 2168
rect 178 272 212 306
rect 544 272 578 306
<< locali >>
rect 72 2230 88 2264
rect 776 2230 792 2264
rect 280 2168 346 2184
rect 162 2134 296 2168
rect 330 2134 346 2168
rect 76 2068 110 2084
rect 76 1908 110 1924
rect 162 2068 196 2134
rect 280 2118 346 2134
rect 76 432 110 448
rect 76 356 110 372
rect 162 432 196 1924
rect 292 2068 326 2084
rect 292 1888 326 1904
rect 418 2068 452 2084
rect 418 1888 452 1904
rect 627 2068 661 2084
rect 627 1698 661 1714
rect 753 2068 787 2084
rect 753 1698 787 1714
rect 627 726 661 742
rect 162 356 196 372
rect 292 536 326 552
rect 292 356 326 372
rect 378 536 412 552
rect 378 356 412 372
rect 627 356 661 372
rect 713 726 747 742
rect 713 356 747 372
rect 162 306 228 322
rect 162 272 178 306
rect 212 272 228 306
rect 162 256 228 272
rect 528 306 594 322
rect 528 272 544 306
rect 578 272 594 306
rect 528 256 594 272
rect 72 88 88 122
rect 776 88 792 122
<< viali >>
rect 88 2230 776 2264
rect 76 1924 110 2068
rect 76 372 110 432
rect 292 1904 326 2068
rect 418 1904 452 2068
rect 627 1714 661 2068
rect 753 1714 787 2068
rect 292 372 326 536
rect 378 372 412 536
rect 627 372 661 726
rect 713 372 747 726
rect 178 272 212 306
rect 544 272 578 306
rect 88 88 776 122
<< metal1 >>
rect 64 2273 800 2279
rect 64 2221 67 2273
rect 119 2264 800 2273
rect 776 2230 800 2264
rect 119 2221 800 2230
rect 64 2215 800 2221
rect 70 2068 116 2215
rect 70 1924 76 2068
rect 110 1924 116 2068
rect 70 1912 116 1924
rect 286 2181 404 2187
rect 286 2129 346 2181
rect 398 2129 404 2181
rect 286 2123 404 2129
rect 621 2181 739 2187
rect 621 2129 681 2181
rect 733 2129 739 2181
rect 621 2123 739 2129
rect 286 2068 332 2123
rect 286 1904 292 2068
rect 326 1904 332 2068
rect 286 1892 332 1904
rect 412 2068 458 2080
rect 412 1904 418 2068
rect 452 1904 458 2068
rect 412 1252 458 1904
rect 621 2068 667 2123
rect 621 1714 627 2068
rect 661 1714 667 2068
rect 621 1702 667 1714
rect 747 2068 793 2080
rect 747 1714 753 2068
rect 787 1714 793 2068
rect 747 1252 793 1714
rect 372 1246 496 1252
rect 372 1194 438 1246
rect 490 1194 496 1246
rect 372 1188 496 1194
rect 707 1246 831 1252
rect 707 1194 773 1246
rect 825 1194 831 1246
rect 707 1188 831 1194
rect 286 536 332 548
rect 70 432 116 444
rect 70 372 76 432
rect 110 372 116 432
rect 70 137 116 372
rect 286 372 292 536
rect 326 372 332 536
rect 163 315 227 321
rect 163 263 169 315
rect 221 263 227 315
rect 163 257 227 263
rect 286 229 332 372
rect 372 536 418 1188
rect 372 372 378 536
rect 412 372 418 536
rect 372 360 418 372
rect 621 726 667 738
rect 621 372 627 726
rect 661 372 667 726
rect 529 315 593 321
rect 529 263 535 315
rect 587 263 593 315
rect 529 257 593 263
rect 621 229 667 372
rect 707 726 753 1188
rect 707 372 713 726
rect 747 372 753 726
rect 707 360 753 372
rect 286 223 404 229
rect 286 171 346 223
rect 398 171 404 223
rect 286 165 404 171
rect 621 223 739 229
rect 621 171 681 223
rect 733 171 739 223
rect 621 165 739 171
rect 64 131 800 137
rect 64 79 67 131
rect 119 122 800 131
rect 776 88 800 122
rect 119 79 800 88
rect 64 73 800 79
<< via1 >>
rect 67 2264 119 2273
rect 67 2230 88 2264
rect 88 2230 119 2264
rect 67 2221 119 2230
rect 346 2129 398 2181
rect 681 2129 733 2181
rect 438 1194 490 1246
rect 773 1194 825 1246
rect 169 306 221 315
rect 169 272 178 306
rect 178 272 212 306
rect 212 272 221 306
rect 169 263 221 272
rect 535 306 587 315
rect 535 272 544 306
rect 544 272 578 306
rect 578 272 587 306
rect 535 263 587 272
rect 346 171 398 223
rect 681 171 733 223
rect 67 122 119 131
rect 67 88 88 122
rect 88 88 119 122
rect 67 79 119 88
<< metal2 >>
rect 56 2275 130 2284
rect 56 2219 65 2275
rect 121 2219 130 2275
rect 56 2210 130 2219
rect 340 2181 404 2187
rect 340 2129 346 2181
rect 398 2129 404 2181
rect 340 1057 404 2129
rect 432 1246 496 2452
rect 432 1194 438 1246
rect 490 1194 496 1246
rect 432 1188 496 1194
rect 675 2181 739 2187
rect 675 2129 681 2181
rect 733 2129 739 2181
rect 340 1001 344 1057
rect 400 1001 404 1057
rect 158 317 232 326
rect 158 261 167 317
rect 223 261 232 317
rect 158 252 232 261
rect 340 223 404 1001
rect 675 1057 739 2129
rect 767 1246 831 2452
rect 767 1194 773 1246
rect 825 1194 831 1246
rect 767 1188 831 1194
rect 675 1001 679 1057
rect 735 1001 739 1057
rect 524 317 598 326
rect 524 261 533 317
rect 589 261 598 317
rect 524 252 598 261
rect 340 171 346 223
rect 398 171 404 223
rect 340 165 404 171
rect 675 223 739 1001
rect 675 171 681 223
rect 733 171 739 223
rect 675 165 739 171
rect 56 133 130 142
rect 56 77 65 133
rect 121 77 130 133
rect 56 68 130 77
<< via2 >>
rect 65 2273 121 2275
rect 65 2221 67 2273
rect 67 2221 119 2273
rect 119 2221 121 2273
rect 65 2219 121 2221
rect 344 1001 400 1057
rect 167 315 223 317
rect 167 263 169 315
rect 169 263 221 315
rect 221 263 223 315
rect 167 261 223 263
rect 679 1001 735 1057
rect 533 315 589 317
rect 533 263 535 315
rect 535 263 587 315
rect 587 263 589 315
rect 533 261 589 263
rect 65 131 121 133
rect 65 79 67 131
rect 67 79 119 131
rect 119 79 121 131
rect 65 77 121 79
<< metal3 >>
rect 0 2275 864 2307
rect 0 2219 65 2275
rect 121 2219 864 2275
rect 0 2187 864 2219
rect 0 1057 864 1129
rect 0 1001 344 1057
rect 400 1001 679 1057
rect 735 1001 864 1057
rect 0 929 864 1001
rect 0 317 864 349
rect 0 261 167 317
rect 223 261 533 317
rect 589 261 864 317
rect 0 229 864 261
rect 0 133 864 165
rect 0 77 65 133
rect 121 77 864 133
rect 0 45 864 77
<< labels >>
rlabel metal2 432 1188 496 2452 0 x
port 1 nsew signal bidirectional
rlabel metal2 767 1188 831 2452 0 b
port 2 nsew signal bidirectional
rlabel metal3 0 929 864 1129 0 vcm
port 3 nsew signal bidirectional
rlabel metal3 0 229 864 349 0 sample
port 4 nsew signal input
rlabel metal3 0 2187 864 2307 0 vdd
port 5 nsew power bidirectional
rlabel metal3 0 45 864 165 0 vss
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 864 2452
<< end >>
