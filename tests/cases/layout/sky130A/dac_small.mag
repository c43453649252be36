magic
tech sky130A
magscale 1 2
timestamp 1798083931
<< checkpaint >>
rect -2042 -1942 9374 9186
<< metal1 >>
rect 5792 3688 5856 3698
rect 5792 3636 5798 3688
rect 5850 3636 5856 3688
rect 866 3588 930 3598
rect 866 3536 872 3588
rect 924 3536 930 3588
rect 866 2708 930 3536
rect 866 2656 872 2708
rect 924 2656 930 2708
rect 866 2646 930 2656
rect 962 2708 1026 2718
rect 962 2656 968 2708
rect 1020 2656 1026 2708
rect 962 2550 1026 2656
rect 5792 2708 5856 3636
rect 6520 3588 6584 3598
rect 6520 3536 6526 3588
rect 6578 3536 6584 3588
rect 6520 2808 6584 3536
rect 6520 2756 6526 2808
rect 6578 2756 6584 2808
rect 6520 2746 6584 2756
rect 5792 2656 5798 2708
rect 5850 2656 5856 2708
rect 5792 2646 5856 2656
rect 5888 2708 5952 2718
rect 5888 2656 5894 2708
rect 5946 2656 5952 2708
rect 962 2498 968 2550
rect 1020 2498 1026 2550
rect 962 2486 1026 2498
rect 5888 2550 5952 2656
rect 5888 2498 5894 2550
rect 5946 2498 5952 2550
rect 5888 2486 5952 2498
<< via1 >>
rect 8047 7378 8099 7430
rect -767 7278 -715 7330
rect 5798 3636 5850 3688
rect 872 3536 924 3588
rect 872 2656 924 2708
rect 968 2656 1020 2708
rect 6526 3536 6578 3588
rect 6526 2756 6578 2808
rect 5798 2656 5850 2708
rect 5894 2656 5946 2708
rect 968 2498 1020 2550
rect 5894 2498 5946 2550
rect -767 79 -715 131
<< metal2 >>
rect 7552 7430 8102 7444
rect 7552 7378 8047 7430
rect 8099 7378 8102 7430
rect 7552 7364 8102 7378
rect -770 7330 80 7344
rect -770 7278 -767 7330
rect -715 7278 80 7330
rect -770 7264 80 7278
rect 6512 2808 6592 2812
rect 6512 2756 6526 2808
rect 6578 2756 6592 2808
rect 866 2708 1026 2712
rect 866 2656 872 2708
rect 924 2656 968 2708
rect 1020 2656 1026 2708
rect 866 2652 1026 2656
rect 5792 2708 5952 2712
rect 5792 2656 5798 2708
rect 5850 2656 5894 2708
rect 5946 2656 5952 2708
rect 5792 2652 5952 2656
rect 961 2550 1025 2556
rect 961 2498 968 2550
rect 1020 2498 1025 2550
rect 961 2450 1025 2498
rect 3838 2540 3902 2572
rect 3838 2484 3842 2540
rect 3898 2484 3902 2540
rect 3838 2450 3902 2484
rect 4173 2540 4237 2572
rect 4173 2484 4178 2540
rect 4234 2484 4237 2540
rect 4173 2450 4237 2484
rect 5887 2550 5951 2556
rect 5887 2498 5894 2550
rect 5946 2498 5951 2550
rect 5887 2450 5951 2498
rect 6512 1005 6592 2756
rect 6512 949 6524 1005
rect 6580 949 6592 1005
rect 6512 745 6592 949
rect 6512 689 6524 745
rect 6580 689 6592 745
rect 6512 669 6592 689
rect -778 133 -704 142
rect -778 77 -769 133
rect -713 77 -704 133
rect -778 68 -704 77
rect 635 -200 699 2
rect 743 -200 807 2
rect 1160 -200 1224 2
rect 5561 -200 5625 2
rect 5669 -200 5733 2
rect 6086 -200 6150 2
<< via2 >>
rect 3842 2484 3898 2540
rect 4178 2484 4234 2540
rect 6524 949 6580 1005
rect 6524 689 6580 745
rect -769 131 -713 133
rect -769 79 -767 131
rect -767 79 -715 131
rect -715 79 -713 131
rect -769 77 -713 79
<< metal3 >>
rect 3820 2544 3920 2562
rect 3820 2480 3838 2544
rect 3902 2480 3920 2544
rect 3820 2462 3920 2480
rect 4156 2544 4256 2562
rect 4156 2480 4174 2544
rect 4238 2480 4256 2544
rect 4156 2462 4256 2480
rect -300 2187 0 2307
rect 1526 2187 4926 2307
rect -300 1927 0 2127
rect 1526 1927 4926 2127
rect -300 929 0 1129
rect 1526 929 4926 1129
rect 6452 1005 6652 1129
rect 6452 949 6524 1005
rect 6580 949 6652 1005
rect 6452 929 6652 949
rect -300 669 0 869
rect 6452 745 6652 869
rect 6452 689 6524 745
rect 6580 689 6652 745
rect 6452 669 6652 689
rect -300 409 0 609
rect 1526 409 4926 609
rect -300 229 0 349
rect 1526 229 4926 349
rect -782 133 0 165
rect -782 77 -769 133
rect -713 77 0 133
rect -782 45 0 77
rect 1526 45 4926 165
<< via3 >>
rect 3838 2540 3902 2544
rect 3838 2484 3842 2540
rect 3842 2484 3898 2540
rect 3898 2484 3902 2540
rect 3838 2480 3902 2484
rect 4174 2540 4238 2544
rect 4174 2484 4178 2540
rect 4178 2484 4234 2540
rect 4234 2484 4238 2540
rect 4174 2480 4238 2484
<< metal4 >>
rect 1704 3112 1904 3712
rect 3838 3112 3902 4538
rect 4086 3112 4286 4438
rect 5728 3112 5928 3712
rect 1704 2912 3970 3112
rect 4086 2912 5928 3112
rect 3770 2544 3970 2912
rect 3770 2480 3838 2544
rect 3902 2480 3970 2544
rect 3770 2472 3970 2480
rect 4106 2544 4306 2912
rect 4106 2480 4174 2544
rect 4238 2480 4306 2544
rect 4106 2472 4306 2480
use dac_small_ca  XCA
timestamp 1798083931
transform 1 0 4126 0 1 4438
box -294 -1194 228 1194
use dac_small_ring  XGR
timestamp 1798083931
transform 1 0 0 0 1 0
box -782 -682 8114 7926
use cap_array_1b_t  XLSB
timestamp 1798083931
transform 1 0 4926 0 1 3512
box 0 0 2706 3932
use cap_array_1b  XMSB
timestamp 1798083931
transform 1 0 0 0 1 3512
box 0 0 2706 3832
use bridge_switch_b0  XS0
timestamp 1798083931
transform 1 0 4926 0 1 0
box 0 0 1526 2452
use bridge_switch_b1  XS1
timestamp 1798083931
transform 1 0 0 0 1 0
box 0 0 1526 2452
use bridge_switch_top  XST
timestamp 1798083931
transform 1 0 3406 0 1 0
box 0 45 864 2452
<< labels >>
rlabel metal3 -300 45 0 165 0 vss
port 14 nsew ground bidirectional
rlabel metal3 -300 229 0 349 0 sample
port 6 nsew signal input
rlabel metal3 -300 2187 0 2307 0 vdd
port 13 nsew power bidirectional
rlabel metal3 -300 409 0 609 0 vrefn
port 4 nsew signal bidirectional
rlabel metal3 -300 669 0 869 0 vin
port 2 nsew signal bidirectional
rlabel metal3 -300 929 0 1129 0 vcm
port 5 nsew signal bidirectional
rlabel metal3 -300 1927 0 2127 0 vrefp
port 3 nsew signal bidirectional
rlabel metal2 635 -200 699 -120 0 p[1]
port 7 nsew signal input
rlabel metal2 743 -200 807 -120 0 n[1]
port 9 nsew signal input
rlabel metal2 1160 -200 1224 -120 0 m[1]
port 11 nsew signal input
rlabel metal2 5561 -200 5625 -120 0 p[0]
port 8 nsew signal input
rlabel metal2 5669 -200 5733 -120 0 n[0]
port 10 nsew signal input
rlabel metal2 6086 -200 6150 -120 0 m[0]
port 12 nsew signal input
rlabel metal2 866 2652 1026 2712 0 bp[1]
rlabel metal2 5792 2652 5952 2712 0 bp[0]
rlabel metal4 3770 2912 3970 3112 0 top
port 1 nsew signal bidirectional
rlabel metal4 5728 2912 5928 3112 0 bridge
<< end >>
