v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {bridge_dac.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -70 -330 0 0 {name=l1 lab=sample}
C {lab_pin.sym} -70 -310 0 0 {name=l2 lab=p[10]}
C {lab_pin.sym} -70 -290 0 0 {name=l3 lab=p[9]}
C {lab_pin.sym} -70 -270 0 0 {name=l4 lab=p[8]}
C {lab_pin.sym} -70 -250 0 0 {name=l5 lab=p[7]}
C {lab_pin.sym} -70 -230 0 0 {name=l6 lab=p[6]}
C {lab_pin.sym} -70 -210 0 0 {name=l7 lab=p[5]}
C {lab_pin.sym} -70 -190 0 0 {name=l8 lab=p[4]}
C {lab_pin.sym} -70 -170 0 0 {name=l9 lab=p[3]}
C {lab_pin.sym} -70 -150 0 0 {name=l10 lab=p[2]}
C {lab_pin.sym} -70 -130 0 0 {name=l11 lab=p[1]}
C {lab_pin.sym} -70 -110 0 0 {name=l12 lab=p[0]}
C {lab_pin.sym} -70 -90 0 0 {name=l13 lab=n[10]}
C {lab_pin.sym} -70 -70 0 0 {name=l14 lab=n[9]}
C {lab_pin.sym} -70 -50 0 0 {name=l15 lab=n[8]}
C {lab_pin.sym} -70 -30 0 0 {name=l16 lab=n[7]}
C {lab_pin.sym} -70 -10 0 0 {name=l17 lab=n[6]}
C {lab_pin.sym} -70 10 0 0 {name=l18 lab=n[5]}
C {lab_pin.sym} -70 30 0 0 {name=l19 lab=n[4]}
C {lab_pin.sym} -70 50 0 0 {name=l20 lab=n[3]}
C {lab_pin.sym} -70 70 0 0 {name=l21 lab=n[2]}
C {lab_pin.sym} -70 90 0 0 {name=l22 lab=n[1]}
C {lab_pin.sym} -70 110 0 0 {name=l23 lab=n[0]}
C {lab_pin.sym} -70 130 0 0 {name=l24 lab=m[10]}
C {lab_pin.sym} -70 150 0 0 {name=l25 lab=m[9]}
C {lab_pin.sym} -70 170 0 0 {name=l26 lab=m[8]}
C {lab_pin.sym} -70 190 0 0 {name=l27 lab=m[7]}
C {lab_pin.sym} -70 210 0 0 {name=l28 lab=m[6]}
C {lab_pin.sym} -70 230 0 0 {name=l29 lab=m[5]}
C {lab_pin.sym} -70 250 0 0 {name=l30 lab=m[4]}
C {lab_pin.sym} -70 270 0 0 {name=l31 lab=m[3]}
C {lab_pin.sym} -70 290 0 0 {name=l32 lab=m[2]}
C {lab_pin.sym} -70 310 0 0 {name=l33 lab=m[1]}
C {lab_pin.sym} -70 330 0 0 {name=l34 lab=m[0]}
C {lab_pin.sym} 70 -330 0 1 {name=l35 lab=top}
C {lab_pin.sym} 70 -310 0 1 {name=l36 lab=vin}
C {lab_pin.sym} 70 -290 0 1 {name=l37 lab=vrefp}
C {lab_pin.sym} 70 -270 0 1 {name=l38 lab=vrefn}
C {lab_pin.sym} 70 -250 0 1 {name=l39 lab=vcm}
C {lab_pin.sym} 70 -230 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 70 -210 0 1 {name=l41 lab=0}
C {vsource.sym} 400 -600 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 400 -630 1 0 {name=l42 lab=vdd}
C {gnd.sym} 400 -570 0 0 {name=g1 lab=0}
C {vsource.sym} 600 -600 0 0 {name=Vrefp value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 600 -630 1 0 {name=l43 lab=vrefp}
C {gnd.sym} 600 -570 0 0 {name=g2 lab=0}
C {vsource.sym} 800 -600 0 0 {name=Vrefn value=0 savecurrent=false}
C {lab_pin.sym} 800 -630 1 0 {name=l44 lab=vrefn}
C {gnd.sym} 800 -570 0 0 {name=g3 lab=0}
C {vsource.sym} 1000 -600 0 0 {name=Vcm value=\{vdd/2\} savecurrent=false}
C {lab_pin.sym} 1000 -630 1 0 {name=l45 lab=vcm}
C {gnd.sym} 1000 -570 0 0 {name=g4 lab=0}
C {vsource.sym} 1200 -600 0 0 {name=Vin value=\{vdd/2\} savecurrent=false}
C {lab_pin.sym} 1200 -630 1 0 {name=l46 lab=vin}
C {gnd.sym} 1200 -570 0 0 {name=g5 lab=0}
C {vsource.sym} 1400 -600 0 0 {name=Vsample value="PWL(0 \{vdd\} \{tsample\} \{vdd\} \{tsample+tedge\} 0)" savecurrent=false}
C {lab_pin.sym} 1400 -630 1 0 {name=l47 lab=sample}
C {gnd.sym} 1400 -570 0 0 {name=g6 lab=0}
C {vsource.sym} -3400 -1000 0 0 {name=Vp10 value="PWL(0 0 \{tstep\} 0 \{tstep+tedge\} 0)" savecurrent=false}
C {lab_pin.sym} -3400 -1030 1 0 {name=l48 lab=p[10]}
C {gnd.sym} -3400 -970 0 0 {name=g7 lab=0}
C {vsource.sym} -3140 -1000 0 0 {name=Vp9 value="PWL(0 0 \{tstep\} 0 \{tstep+tedge\} 0)" savecurrent=false}
C {lab_pin.sym} -3140 -1030 1 0 {name=l49 lab=p[9]}
C {gnd.sym} -3140 -970 0 0 {name=g8 lab=0}
C {vsource.sym} -2880 -1000 0 0 {name=Vp8 value="PWL(0 0 \{tstep\} 0 \{tstep+tedge\} 0)" savecurrent=false}
C {lab_pin.sym} -2880 -1030 1 0 {name=l50 lab=p[8]}
C {gnd.sym} -2880 -970 0 0 {name=g9 lab=0}
C {vsource.sym} -2620 -1000 0 0 {name=Vp7 value="PWL(0 0 \{tstep\} 0 \{tstep+tedge\} 0)" savecurrent=false}
C {lab_pin.sym} -2620 -1030 1 0 {name=l51 lab=p[7]}
C {gnd.sym} -2620 -970 0 0 {name=g10 lab=0}
C {vsource.sym} -2360 -1000 0 0 {name=Vp6 value="PWL(0 0 \{tstep\} 0 \{tstep+tedge\} 0)" savecurrent=false}
C {lab_pin.sym} -2360 -1030 1 0 {name=l52 lab=p[6]}
C {gnd.sym} -2360 -970 0 0 {name=g11 lab=0}
C {vsource.sym} -2100 -1000 0 0 {name=Vp5 value="PWL(0 0 \{tstep\} 0 \{tstep+tedge\} 0)" savecurrent=false}
C {lab_pin.sym} -2100 -1030 1 0 {name=l53 lab=p[5]}
C {gnd.sym} -2100 -970 0 0 {name=g12 lab=0}
C {vsource.sym} -1840 -1000 0 0 {name=Vp4 value="PWL(0 0 \{tstep\} 0 \{tstep+tedge\} 0)" savecurrent=false}
C {lab_pin.sym} -1840 -1030 1 0 {name=l54 lab=p[4]}
C {gnd.sym} -1840 -970 0 0 {name=g13 lab=0}
C {vsource.sym} -1580 -1000 0 0 {name=Vp3 value="PWL(0 0 \{tstep\} 0 \{tstep+tedge\} 0)" savecurrent=false}
C {lab_pin.sym} -1580 -1030 1 0 {name=l55 lab=p[3]}
C {gnd.sym} -1580 -970 0 0 {name=g14 lab=0}
C {vsource.sym} -1320 -1000 0 0 {name=Vp2 value="PWL(0 0 \{tstep\} 0 \{tstep+tedge\} 0)" savecurrent=false}
C {lab_pin.sym} -1320 -1030 1 0 {name=l56 lab=p[2]}
C {gnd.sym} -1320 -970 0 0 {name=g15 lab=0}
C {vsource.sym} -1060 -1000 0 0 {name=Vp1 value="PWL(0 0 \{tstep\} 0 \{tstep+tedge\} 0)" savecurrent=false}
C {lab_pin.sym} -1060 -1030 1 0 {name=l57 lab=p[1]}
C {gnd.sym} -1060 -970 0 0 {name=g16 lab=0}
C {vsource.sym} -800 -1000 0 0 {name=Vp0 value="PWL(0 0 \{tstep\} 0 \{tstep+tedge\} 0)" savecurrent=false}
C {lab_pin.sym} -800 -1030 1 0 {name=l58 lab=p[0]}
C {gnd.sym} -800 -970 0 0 {name=g17 lab=0}
C {vsource.sym} -3400 -750 0 0 {name=Vn10 value="PWL(0 0 \{tstep\} 0 \{tstep+tedge\} 0)" savecurrent=false}
C {lab_pin.sym} -3400 -780 1 0 {name=l59 lab=n[10]}
C {gnd.sym} -3400 -720 0 0 {name=g18 lab=0}
C {vsource.sym} -3140 -750 0 0 {name=Vn9 value="PWL(0 0 \{tstep\} 0 \{tstep+tedge\} 0)" savecurrent=false}
C {lab_pin.sym} -3140 -780 1 0 {name=l60 lab=n[9]}
C {gnd.sym} -3140 -720 0 0 {name=g19 lab=0}
C {vsource.sym} -2880 -750 0 0 {name=Vn8 value="PWL(0 0 \{tstep\} 0 \{tstep+tedge\} 0)" savecurrent=false}
C {lab_pin.sym} -2880 -780 1 0 {name=l61 lab=n[8]}
C {gnd.sym} -2880 -720 0 0 {name=g20 lab=0}
C {vsource.sym} -2620 -750 0 0 {name=Vn7 value="PWL(0 0 \{tstep\} 0 \{tstep+tedge\} 0)" savecurrent=false}
C {lab_pin.sym} -2620 -780 1 0 {name=l62 lab=n[7]}
C {gnd.sym} -2620 -720 0 0 {name=g21 lab=0}
C {vsource.sym} -2360 -750 0 0 {name=Vn6 value="PWL(0 0 \{tstep\} 0 \{tstep+tedge\} 0)" savecurrent=false}
C {lab_pin.sym} -2360 -780 1 0 {name=l63 lab=n[6]}
C {gnd.sym} -2360 -720 0 0 {name=g22 lab=0}
C {vsource.sym} -2100 -750 0 0 {name=Vn5 value="PWL(0 0 \{tstep\} 0 \{tstep+tedge\} 0)" savecurrent=false}
C {lab_pin.sym} -2100 -780 1 0 {name=l64 lab=n[5]}
C {gnd.sym} -2100 -720 0 0 {name=g23 lab=0}
C {vsource.sym} -1840 -750 0 0 {name=Vn4 value="PWL(0 0 \{tstep\} 0 \{tstep+tedge\} 0)" savecurrent=false}
C {lab_pin.sym} -1840 -780 1 0 {name=l65 lab=n[4]}
C {gnd.sym} -1840 -720 0 0 {name=g24 lab=0}
C {vsource.sym} -1580 -750 0 0 {name=Vn3 value="PWL(0 0 \{tstep\} 0 \{tstep+tedge\} 0)" savecurrent=false}
C {lab_pin.sym} -1580 -780 1 0 {name=l66 lab=n[3]}
C {gnd.sym} -1580 -720 0 0 {name=g25 lab=0}
C {vsource.sym} -1320 -750 0 0 {name=Vn2 value="PWL(0 0 \{tstep\} 0 \{tstep+tedge\} 0)" savecurrent=false}
C {lab_pin.sym} -1320 -780 1 0 {name=l67 lab=n[2]}
C {gnd.sym} -1320 -720 0 0 {name=g26 lab=0}
C {vsource.sym} -1060 -750 0 0 {name=Vn1 value="PWL(0 0 \{tstep\} 0 \{tstep+tedge\} 0)" savecurrent=false}
C {lab_pin.sym} -1060 -780 1 0 {name=l68 lab=n[1]}
C {gnd.sym} -1060 -720 0 0 {name=g27 lab=0}
C {vsource.sym} -800 -750 0 0 {name=Vn0 value="PWL(0 0 \{tstep\} 0 \{tstep+tedge\} 0)" savecurrent=false}
C {lab_pin.sym} -800 -780 1 0 {name=l69 lab=n[0]}
C {gnd.sym} -800 -720 0 0 {name=g28 lab=0}
C {vsource.sym} -3400 -500 0 0 {name=Vm10 value="PWL(0 0 \{tbottom\} 0 \{tbottom+tedge\} \{vdd\})" savecurrent=false}
C {lab_pin.sym} -3400 -530 1 0 {name=l70 lab=m[10]}
C {gnd.sym} -3400 -470 0 0 {name=g29 lab=0}
C {vsource.sym} -3140 -500 0 0 {name=Vm9 value="PWL(0 0 \{tbottom\} 0 \{tbottom+tedge\} \{vdd\})" savecurrent=false}
C {lab_pin.sym} -3140 -530 1 0 {name=l71 lab=m[9]}
C {gnd.sym} -3140 -470 0 0 {name=g30 lab=0}
C {vsource.sym} -2880 -500 0 0 {name=Vm8 value="PWL(0 0 \{tbottom\} 0 \{tbottom+tedge\} \{vdd\})" savecurrent=false}
C {lab_pin.sym} -2880 -530 1 0 {name=l72 lab=m[8]}
C {gnd.sym} -2880 -470 0 0 {name=g31 lab=0}
C {vsource.sym} -2620 -500 0 0 {name=Vm7 value="PWL(0 0 \{tbottom\} 0 \{tbottom+tedge\} \{vdd\})" savecurrent=false}
C {lab_pin.sym} -2620 -530 1 0 {name=l73 lab=m[7]}
C {gnd.sym} -2620 -470 0 0 {name=g32 lab=0}
C {vsource.sym} -2360 -500 0 0 {name=Vm6 value="PWL(0 0 \{tbottom\} 0 \{tbottom+tedge\} \{vdd\})" savecurrent=false}
C {lab_pin.sym} -2360 -530 1 0 {name=l74 lab=m[6]}
C {gnd.sym} -2360 -470 0 0 {name=g33 lab=0}
C {vsource.sym} -2100 -500 0 0 {name=Vm5 value="PWL(0 0 \{tbottom\} 0 \{tbottom+tedge\} \{vdd\})" savecurrent=false}
C {lab_pin.sym} -2100 -530 1 0 {name=l75 lab=m[5]}
C {gnd.sym} -2100 -470 0 0 {name=g34 lab=0}
C {vsource.sym} -1840 -500 0 0 {name=Vm4 value="PWL(0 0 \{tbottom\} 0 \{tbottom+tedge\} \{vdd\})" savecurrent=false}
C {lab_pin.sym} -1840 -530 1 0 {name=l76 lab=m[4]}
C {gnd.sym} -1840 -470 0 0 {name=g35 lab=0}
C {vsource.sym} -1580 -500 0 0 {name=Vm3 value="PWL(0 0 \{tbottom\} 0 \{tbottom+tedge\} \{vdd\})" savecurrent=false}
C {lab_pin.sym} -1580 -530 1 0 {name=l77 lab=m[3]}
C {gnd.sym} -1580 -470 0 0 {name=g36 lab=0}
C {vsource.sym} -1320 -500 0 0 {name=Vm2 value="PWL(0 0 \{tbottom\} 0 \{tbottom+tedge\} \{vdd\})" savecurrent=false}
C {lab_pin.sym} -1320 -530 1 0 {name=l78 lab=m[2]}
C {gnd.sym} -1320 -470 0 0 {name=g37 lab=0}
C {vsource.sym} -1060 -500 0 0 {name=Vm1 value="PWL(0 0 \{tbottom\} 0 \{tbottom+tedge\} \{vdd\})" savecurrent=false}
C {lab_pin.sym} -1060 -530 1 0 {name=l79 lab=m[1]}
C {gnd.sym} -1060 -470 0 0 {name=g38 lab=0}
C {vsource.sym} -800 -500 0 0 {name=Vm0 value="PWL(0 0 \{tbottom\} 0 \{tbottom+tedge\} \{vdd\})" savecurrent=false}
C {lab_pin.sym} -800 -530 1 0 {name=l80 lab=m[0]}
C {gnd.sym} -800 -470 0 0 {name=g39 lab=0}
C {code_shown.sym} 400 -350 0 0 {name=control only_toplevel=true value=".param tsample=2n tbottom=3n tstep=4n tsettle=15n tedge=100p tpeak=5n
.csparam supply=\{vdd\}
.csparam bottom_start=\{tbottom\}
.csparam bottom_end=\{tbottom+tedge\}
.csparam step_start=\{tstep\}
.csparam step_end=\{tstep+tedge\}
.csparam stair_start=\{tstep+tsettle\}
.csparam peak_stop=\{tstep+tpeak\}
.csparam settle=\{tsettle\}
.csparam edge=\{tedge\}
.csparam edge_high=\{vdd-0.03\}
.csparam middle=\{vdd/2\}

* reltol is 1e-4, which halves the run on ihp-sg13g2. Against 1e-5 it moved
* no weight by more than 0.005 LSB at any corner of either kit.
* KLU is asked for by name, because the extracted netlist with its wire
* resistors ran more than ten times slower on the default sparse solver.
.options reltol=1e-4 vntol=1e-9 abstol=1e-15 klu

.control
set numdgt=10
save v(top) v(xdut.bridge) v(vrefp) v(vrefn) v(vcm) v(xdut.bp[10]) v(xdut.bp[9]) v(xdut.bp[8]) v(xdut.bp[7]) v(xdut.bp[6]) v(xdut.bp[5]) v(xdut.bp[4]) v(xdut.bp[3]) v(xdut.bp[2]) v(xdut.bp[1]) v(xdut.bp[0])

* Keep the results in a plot of their own
setplot new
set results = $curplot

* Sample an input at either end of the range and step bit 4 towards the far rail
alter @vin[dc] = 0.03
alter @vp4[pwl] = [ 0 0 $&step_start 0 $&step_end $&supply ]
alter @vm4[pwl] = [ 0 0 $&bottom_start 0 $&bottom_end $&supply $&step_start $&supply $&step_end 0 ]
tran 200p $&peak_stop
let low_high = vecmax(v(xdut.bridge))
let low_low = vecmin(v(xdut.bridge))
set run_low = $curplot
alter @vp4[pwl] = [ 0 0 $&step_start 0 $&step_end 0 ]
alter @vin[dc] = $&edge_high
alter @vn4[pwl] = [ 0 0 $&step_start 0 $&step_end $&supply ]
tran 200p $&peak_stop
let high_high = vecmax(v(xdut.bridge))
let high_low = vecmin(v(xdut.bridge))
set run_high = $curplot
alter @vin[dc] = $&middle
setplot $results
let highest = \{$run_low\}.low_high
let higher = \{$run_high\}.high_high
let highest = (highest + higher + abs(highest - higher)) / 2
let lowest = \{$run_low\}.low_low
let lower = \{$run_high\}.high_low
let lowest = (lowest + lower - abs(lowest - lower)) / 2
let top_room = $&supply - highest
let bridge_headroom_v = (top_room + lowest - abs(top_room - lowest)) / 2

* Flip one bit at a time from vrefn to vrefp and return it to vcm, MSB first,
* each return together with the next bit's step to vrefn. Then leave every
* plate where the 12-decision sequence leaves it for M = 31
* and flip the MSB-array bits to M = 32, both at L = 32, so that the two
* codes differ by the mid-scale carry alone.
* Each bit swings X about vcm by the same amount either way, as the converter
* does about its threshold, so the junctions at X add no error to first order.
* Each state settles for tsettle, because the bits of weight 2 and 4 settle
* with a time constant near 0.8 ns at tt. At ss_cold 10 ns left bit 6 short
* by 0.02 LSB, and 15 ns held every weight within 0.001 LSB of 25 ns.
* The first bit moves one settling time after the plates reach vcm, so that
* the drift of X can be read from a settled state.
let carry_start = $&stair_start + 23 * $&settle
let carry_end = carry_start + $&edge
let flip_start = carry_start + $&settle
let flip_end = flip_start + $&edge
let stop = flip_start + $&settle
set flip_at = \\"$&flip_start\\"
set stop_at = \\"$&stop\\"
let slot = 0
foreach k 10 9 8 7 6 5 4 3 2 1 0
  let low_start = $&stair_start + 2 * slot * $&settle
  let low_end = low_start + $&edge
  let high_start = low_start + $&settle
  let high_end = high_start + $&edge
  let back_start = high_start + $&settle
  let back_end = back_start + $&edge
  let n_31 = 0
  let p_31 = 0
  let n_32 = 0
  let p_32 = 0
  if $k = 10
    let n_31 = $&supply
    let p_32 = $&supply
  end
  if $k < 10
    let p_31 = $&supply
    let n_32 = $&supply
  end
  if $k = 4
    let n_32 = 0
    let p_32 = $&supply
  end
  if $k < 4
    let n_31 = $&supply
    let p_31 = 0
  end
  alter @vn\{$k\}[pwl] = [ 0 0 $&low_start 0 $&low_end $&supply $&high_start $&supply $&high_end 0 $&carry_start 0 $&carry_end $&n_31 $&flip_start $&n_31 $&flip_end $&n_32 ]
  alter @vp\{$k\}[pwl] = [ 0 0 $&high_start 0 $&high_end $&supply $&back_start $&supply $&back_end 0 $&carry_start 0 $&carry_end $&p_31 $&flip_start $&p_31 $&flip_end $&p_32 ]
  alter @vm\{$k\}[pwl] = [ 0 0 $&bottom_start 0 $&bottom_end $&supply $&low_start $&supply $&low_end 0 $&back_start 0 $&back_end $&supply $&carry_start $&supply $&carry_end 0 ]
  let slot = slot + 1
end

* Let the step size follow the truncation error through the quiet settling,
* which gave the same weights within 0.001 LSB as a 200 ps ceiling.
tran 2n $&stop

* Take the drift of X and B from the states with every plate at vcm, before
* the first bit and after the last, and remove it from each step, because on
* a kit with wide top-plate gates their junction leakage at 125 C moves X by
* about 0.1% of the swing in one state, which is a quarter of the LSB step.
let swing = v(vrefp)[0] - v(vrefn)[0]
let common = v(vcm)[0]
let quiet_start = $&stair_start - $&edge
let quiet_end = $&stair_start + 23 * $&settle - $&edge
set quiet_from = \\"$&quiet_start\\"
set quiet_to = \\"$&quiet_end\\"
meas tran x_quiet_from find v(top) at=$quiet_from
meas tran x_quiet_to find v(top) at=$quiet_to
meas tran b_quiet_from find v(xdut.bridge) at=$quiet_from
meas tran b_quiet_to find v(xdut.bridge) at=$quiet_to
let x_drift = (x_quiet_to - x_quiet_from) / (quiet_end - quiet_start) * $&settle
let b_drift = (b_quiet_to - b_quiet_from) / (quiet_end - quiet_start) * $&settle
print x_drift b_drift

* Read X, B and the plate at the end of each state
* Each bit's own steps, from vcm up to vrefp and from vcm down to vrefn, are
* taken against X with every plate at vcm at the same time, which is the line
* through the two quiet states. A decision moves a plate from vcm to one
* reference only, and a plate held short of vrefp by leakage makes the step
* up smaller than the step down, which a flip adds together.
let up_swing = v(vrefp)[0] - v(vcm)[0]
let down_swing = v(vcm)[0] - v(vrefn)[0]
let slot = 0
foreach k 10 9 8 7 6 5 4 3 2 1 0
  let at_low = $&stair_start + (2 * slot + 1) * $&settle
  let at_high = at_low + $&settle
  set low = \\"$&at_low\\"
  set high = \\"$&at_high\\"
  meas tran x_low find v(top) at=$low
  meas tran x_high find v(top) at=$high
  meas tran b_low find v(xdut.bridge) at=$low
  meas tran b_high find v(xdut.bridge) at=$high
  meas tran p_low find v(xdut.bp[$k]) at=$low
  meas tran p_high find v(xdut.bp[$k]) at=$high
  let dx_$k = x_high - x_low - x_drift
  let db_$k = b_high - b_low - b_drift
  let dp_$k = p_high - p_low
  let rest_low = x_quiet_from + (x_quiet_to - x_quiet_from) * (at_low - quiet_start) / (quiet_end - quiet_start)
  let rest_high = x_quiet_from + (x_quiet_to - x_quiet_from) * (at_high - quiet_start) / (quiet_end - quiet_start)
  let up_$k = (x_high - rest_high) / up_swing
  let down_$k = (rest_low - x_low) / down_swing
  let slot = slot + 1
end
meas tran x_31 find v(top) at=$flip_at
meas tran x_32 find v(top) at=$stop_at
let x_32 = x_32 - x_drift
let bridge_headroom_v = \{$results\}.bridge_headroom_v

* Sum the steps of each array
* The plate sums scale each step to a full swing of the plate, because at
* ff_hot the plates settle about 1.5% short of vrefp against switch leakage.
let msb_x = 0
let msb_b = 0
let msb_px = 0
let msb_pb = 0
foreach k 10 9 8 7 6 5
  let msb_x = msb_x + dx_$k
  let msb_b = msb_b + db_$k
  let msb_px = msb_px + dx_$k / dp_$k
  let msb_pb = msb_pb + db_$k / dp_$k
end
let lsb_x = 0
let lsb_b = 0
let lsb_px = 0
let lsb_pb = 0
foreach k 4 3 2 1 0
  let lsb_x = lsb_x + dx_$k
  let lsb_b = lsb_b + db_$k
  let lsb_px = lsb_px + dx_$k / dp_$k
  let lsb_pb = lsb_pb + db_$k / dp_$k
end

* Print the weights and keep them with the carry codes for the post script
* A weight is the change of X per volt of its plate's swing from vrefn to
* vrefp, times the step from vcm to vrefp.
foreach k 10 9 8 7 6 5 4 3 2 1 0
  let weight_$k = dx_$k / swing
end
let carry_low = (x_31 - common) / swing * 2
let carry_high = (x_32 - common) / swing * 2
print weight_10 weight_9 weight_8 weight_7 weight_6 weight_5 weight_4 weight_3 weight_2 weight_1 weight_0
print weight_10 weight_9 weight_8 weight_7 weight_6 weight_5 weight_4 weight_3 weight_2 weight_1 weight_0 carry_low carry_high up_10 up_9 up_8 up_7 up_6 up_5 up_4 up_3 up_2 up_1 up_0 down_10 down_9 down_8 down_7 down_6 down_5 down_4 down_3 down_2 down_1 down_0 > weights.txt

* Derive margin, C_PB and alpha
* forward is Ca/(Ca + C_LS + C_PB) from the MSB steps, backward is
* Ca/(Ca + C_X) from the LSB steps, and load is (C_LS + C_PB)/C.
let margin = 32 * (lsb_x / 31) / (msb_x / 63)
let forward = msb_pb / msb_px
let backward = lsb_px / lsb_pb
let load = 31 / lsb_pb / (1 + forward * (1 - backward) / (1 - forward))
let cpb_ratio = load / 32 - 1
let alpha = 31 / 32 * forward / (1 - forward) * load
print margin
print cpb_ratio
print alpha
print bridge_headroom_v
.endc"}
