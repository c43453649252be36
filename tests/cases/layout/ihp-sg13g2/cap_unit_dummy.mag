magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798083930
<< checkpaint >>
rect -2747 1229 2747 2747
rect -2755 -2747 2747 1229
rect -2755 -2847 1909 -2747
rect -2747 -2939 1909 -2847
rect -2419 -3003 1909 -2939
<< metal3 >>
rect -747 -829 -737 -789
rect -697 -829 -687 -789
<< via3 >>
rect -737 -829 -697 -789
<< metal4 >>
rect -755 -789 -679 -771
rect -755 -829 -737 -789
rect -697 -829 -679 -789
rect -755 -847 -679 -829
<< via4 >>
rect -737 -829 -697 -789
<< metal5 >>
rect -747 -747 747 747
rect -747 -789 -193 -747
rect -747 -829 -737 -789
rect -697 -815 -193 -789
rect -697 -829 -317 -815
rect -747 -939 -317 -829
<< via5 >>
rect -317 -939 -193 -815
<< mimcap >>
rect -627 419 627 627
rect -627 -419 -419 419
rect 419 -419 627 419
rect -627 -627 627 -419
<< mimcapcontact >>
rect -419 -419 419 419
<< metal6 >>
rect -419 -815 -91 -419
rect -419 -939 -317 -815
rect -193 -939 -91 -815
rect -419 -1003 -91 -939
<< labels >>
rlabel metal6 -395 -395 395 395 0 vss
port 1 nsew ground bidirectional
<< end >>
