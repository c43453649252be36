magic
tech sky130A
magscale 1 2
timestamp 1798083931
<< checkpaint >>
rect -2042 6584 9374 8757
rect -2042 660 560 6584
rect 6772 660 9374 6584
rect -2042 -1942 9374 660
<< psubdiff >>
rect -782 7473 8114 7497
rect -782 -658 -758 7473
rect -724 7415 8056 7439
rect -724 -600 -700 7415
rect 8032 -600 8056 7415
rect -724 -624 8056 -600
rect 8090 -658 8114 7473
rect -782 -682 8114 -658
<< psubdiffcont >>
rect -758 7439 8090 7473
rect -758 -624 -724 7439
rect 8056 -624 8090 7439
rect -758 -658 8090 -624
<< locali >>
rect -782 7473 8114 7497
rect -782 -658 -758 7473
rect -724 7415 8056 7439
rect -724 -600 -700 7415
rect 8032 -600 8056 7415
rect -724 -624 8056 -600
rect 8090 -658 8114 7473
rect -782 -682 8114 -658
<< viali >>
rect -758 7439 8090 7473
rect -758 -624 -724 7439
rect 8056 -624 8090 7439
rect -758 -658 8090 -624
<< metal1 >>
rect -782 7473 8114 7497
rect -782 -658 -758 7473
rect -724 7415 8056 7439
rect -724 -600 -700 7415
rect 8032 -600 8056 7415
rect -724 -624 8056 -600
rect 8090 -658 8114 7473
rect -782 -682 8114 -658
<< labels >>
rlabel metal1 -782 -682 -700 -600 0 vss
port 1 nsew ground bidirectional
<< end >>
