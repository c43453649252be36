* bottom-plate load case: each plate has its MIM units, 10 fF a unit to vss, and bp[0] one switch
.subckt bridge_dac top vin vrefp vrefn vcm sample p[10] p[9] p[8] p[7] p[6] p[5] p[4] p[3] p[2] p[1] p[0] n[10] n[9] n[8] n[7] n[6] n[5] n[4] n[3] n[2] n[1] n[0] m[10] m[9] m[8] m[7] m[6] m[5] m[4] m[3] m[2] m[1] m[0] vdd vss
X0 top bp[10] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X1 top bp[10] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X2 top bp[10] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X3 top bp[10] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X4 top bp[10] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X5 top bp[10] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X6 top bp[10] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X7 top bp[10] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X8 top bp[10] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X9 top bp[10] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X10 top bp[10] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X11 top bp[10] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X12 top bp[10] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X13 top bp[10] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X14 top bp[10] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X15 top bp[10] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X16 top bp[10] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X17 top bp[10] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X18 top bp[10] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X19 top bp[10] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X20 top bp[10] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X21 top bp[10] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X22 top bp[10] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X23 top bp[10] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X24 top bp[10] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X25 top bp[10] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X26 top bp[10] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X27 top bp[10] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X28 top bp[10] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X29 top bp[10] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X30 top bp[10] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X31 top bp[10] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
C0 bp[10] vss 160f
C1 bp[10]__1 vss 160f
C2 bp[10] bp[9] 5f
C3 bp[10] top 2f
R0 bp[10] bp[10]__1 12.5
X32 top bp[9] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X33 top bp[9] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X34 top bp[9] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X35 top bp[9] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X36 top bp[9] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X37 top bp[9] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X38 top bp[9] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X39 top bp[9] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X40 top bp[9] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X41 top bp[9] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X42 top bp[9] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X43 top bp[9] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X44 top bp[9] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X45 top bp[9] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X46 top bp[9] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X47 top bp[9] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
C4 bp[9] vss 160f
X48 top bp[8] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X49 top bp[8] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X50 top bp[8] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X51 top bp[8] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X52 top bp[8] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X53 top bp[8] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X54 top bp[8] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X55 top bp[8] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
C5 bp[8] vss 80f
X56 top bp[7] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X57 top bp[7] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X58 top bp[7] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X59 top bp[7] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
C6 bp[7] vss 40f
X60 top bp[6] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X61 top bp[6] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
C7 bp[6] vss 20f
X62 top bp[5] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
C8 bp[5] vss 10f
X63 bridge bp[4] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X64 bridge bp[4] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X65 bridge bp[4] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X66 bridge bp[4] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X67 bridge bp[4] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X68 bridge bp[4] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X69 bridge bp[4] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X70 bridge bp[4] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X71 bridge bp[4] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X72 bridge bp[4] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X73 bridge bp[4] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X74 bridge bp[4] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X75 bridge bp[4] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X76 bridge bp[4] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X77 bridge bp[4] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X78 bridge bp[4] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
C9 bp[4] vss 160f
X79 bridge bp[3] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X80 bridge bp[3] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X81 bridge bp[3] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X82 bridge bp[3] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X83 bridge bp[3] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X84 bridge bp[3] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X85 bridge bp[3] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X86 bridge bp[3] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
C10 bp[3] vss 80f
X87 bridge bp[2] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X88 bridge bp[2] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X89 bridge bp[2] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X90 bridge bp[2] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
C11 bp[2] vss 40f
X91 bridge bp[1] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
X92 bridge bp[1] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
C12 bp[1] vss 20f
X93 bridge bp[0] sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01
C13 bp[0] vss 10f
X94 bp[0] m[0] vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
