magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798083930
<< checkpaint >>
rect -2747 1229 2747 2747
rect -2755 -2747 2747 1229
rect -2755 -2847 1321 -2747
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
rect -747 -789 -687 -747
rect -747 -829 -737 -789
rect -697 -829 -687 -789
rect -747 -839 -687 -829
<< mimcap >>
rect -627 587 627 627
rect -627 -587 -587 587
rect 587 -587 627 587
rect -627 -627 627 -587
<< mimcapcontact >>
rect -587 -587 587 587
<< labels >>
rlabel metal6 -563 -563 563 563 0 top
port 1 nsew signal bidirectional
rlabel metal5 -747 -839 -687 -747 0 bot
port 2 nsew signal bidirectional
<< end >>
