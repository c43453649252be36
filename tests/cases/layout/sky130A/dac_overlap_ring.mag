magic
tech sky130A
magscale 1 2
timestamp 1798083931
<< checkpaint >>
rect -2042 6584 9374 9186
rect -2042 660 560 6584
rect 6772 660 9374 6584
rect -2042 -1942 9374 660
<< psubdiff >>
rect -782 7902 8114 7926
rect -782 -682 -758 7926
rect -765 7844 8097 7868
rect -724 -641 -700 7885
rect 8032 -641 8056 7885
rect -765 -624 8097 -600
rect 8090 -682 8114 7926
rect -782 -682 8114 -658
<< psubdiffcont >>
rect -758 7868 8090 7902
rect -758 -658 -724 7902
rect 8056 -658 8090 7902
rect -758 -658 8090 -624
<< locali >>
rect -782 7902 8114 7926
rect -782 -658 -758 7902
rect -724 7844 8056 7868
rect -724 -600 -700 7844
rect 8032 -600 8056 7844
rect -724 -624 8056 -600
rect 8090 -658 8114 7902
rect -782 -682 8114 -658
<< viali >>
rect -758 7868 8090 7902
rect -758 -624 -724 7868
rect 8056 -624 8090 7868
rect -758 -658 8090 -624
<< metal1 >>
rect -782 7902 8114 7926
rect -782 -658 -758 7902
rect -724 7844 8056 7868
rect -724 -600 -700 7844
rect 8032 -600 8056 7844
rect -724 -624 8056 -600
rect 8090 -658 8114 7902
rect -782 -682 8114 -658
<< labels >>
rlabel metal1 -782 -682 -700 -600 0 vss
port 1 nsew ground bidirectional
<< end >>
