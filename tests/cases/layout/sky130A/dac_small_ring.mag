magic
tech sky130A
timestamp 1798083931
<< checkpaint >>
rect -1021 3292 4687 4593
rect -1021 330 280 3292
rect 3386 330 4687 3292
rect -1021 -971 4687 330
<< psubdiff >>
rect -391 3951 4057 3963
rect -391 -329 -379 3951
rect -362 3922 4028 3934
rect -362 -300 -350 3922
rect 4016 -300 4028 3922
rect -362 -312 4028 -300
rect 4045 -329 4057 3951
rect -391 -341 4057 -329
<< psubdiffcont >>
rect -379 3934 4045 3951
rect -379 -312 -362 3934
rect 4028 -312 4045 3934
rect -379 -329 4045 -312
<< locali >>
rect -391 3951 4057 3963
rect -391 -329 -379 3951
rect -362 3922 4028 3934
rect -362 -300 -350 3922
rect 4016 -300 4028 3922
rect -362 -312 4028 -300
rect 4045 -329 4057 3951
rect -391 -341 4057 -329
<< viali >>
rect -379 3934 4045 3951
rect -379 -312 -362 3934
rect 4028 -312 4045 3934
rect -379 -329 4045 -312
<< metal1 >>
rect -391 3951 4057 3963
rect -391 -329 -379 3951
rect -362 3922 4028 3934
rect -362 -300 -350 3922
rect 4016 -300 4028 3922
rect -362 -312 4028 -300
rect 4045 -329 4057 3951
rect -391 -341 4057 -329
<< labels >>
rlabel metal1 -391 -341 -350 -300 0 vss
port 1 nsew ground bidirectional
<< end >>
