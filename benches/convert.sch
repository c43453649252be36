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
C {vsource.sym} 1200 -600 0 0 {name=Vin value="PWL(0 \{vdd/2\} 1n \{vdd/2\})" savecurrent=false}
C {lab_pin.sym} 1200 -630 1 0 {name=l46 lab=vin}
C {gnd.sym} 1200 -570 0 0 {name=g5 lab=0}
C {vsource.sym} 1400 -600 0 0 {name=Vsample value="PWL(0 \{vdd\} 1n \{vdd\})" savecurrent=false}
C {lab_pin.sym} 1400 -630 1 0 {name=l47 lab=sample}
C {gnd.sym} 1400 -570 0 0 {name=g6 lab=0}
C {vsource.sym} -3400 -1000 0 0 {name=Vp10 value="PWL(0 0 1n 0)" savecurrent=false}
C {lab_pin.sym} -3400 -1030 1 0 {name=l48 lab=p[10]}
C {gnd.sym} -3400 -970 0 0 {name=g7 lab=0}
C {vsource.sym} -3140 -1000 0 0 {name=Vp9 value="PWL(0 0 1n 0)" savecurrent=false}
C {lab_pin.sym} -3140 -1030 1 0 {name=l49 lab=p[9]}
C {gnd.sym} -3140 -970 0 0 {name=g8 lab=0}
C {vsource.sym} -2880 -1000 0 0 {name=Vp8 value="PWL(0 0 1n 0)" savecurrent=false}
C {lab_pin.sym} -2880 -1030 1 0 {name=l50 lab=p[8]}
C {gnd.sym} -2880 -970 0 0 {name=g9 lab=0}
C {vsource.sym} -2620 -1000 0 0 {name=Vp7 value="PWL(0 0 1n 0)" savecurrent=false}
C {lab_pin.sym} -2620 -1030 1 0 {name=l51 lab=p[7]}
C {gnd.sym} -2620 -970 0 0 {name=g10 lab=0}
C {vsource.sym} -2360 -1000 0 0 {name=Vp6 value="PWL(0 0 1n 0)" savecurrent=false}
C {lab_pin.sym} -2360 -1030 1 0 {name=l52 lab=p[6]}
C {gnd.sym} -2360 -970 0 0 {name=g11 lab=0}
C {vsource.sym} -2100 -1000 0 0 {name=Vp5 value="PWL(0 0 1n 0)" savecurrent=false}
C {lab_pin.sym} -2100 -1030 1 0 {name=l53 lab=p[5]}
C {gnd.sym} -2100 -970 0 0 {name=g12 lab=0}
C {vsource.sym} -1840 -1000 0 0 {name=Vp4 value="PWL(0 0 1n 0)" savecurrent=false}
C {lab_pin.sym} -1840 -1030 1 0 {name=l54 lab=p[4]}
C {gnd.sym} -1840 -970 0 0 {name=g13 lab=0}
C {vsource.sym} -1580 -1000 0 0 {name=Vp3 value="PWL(0 0 1n 0)" savecurrent=false}
C {lab_pin.sym} -1580 -1030 1 0 {name=l55 lab=p[3]}
C {gnd.sym} -1580 -970 0 0 {name=g14 lab=0}
C {vsource.sym} -1320 -1000 0 0 {name=Vp2 value="PWL(0 0 1n 0)" savecurrent=false}
C {lab_pin.sym} -1320 -1030 1 0 {name=l56 lab=p[2]}
C {gnd.sym} -1320 -970 0 0 {name=g15 lab=0}
C {vsource.sym} -1060 -1000 0 0 {name=Vp1 value="PWL(0 0 1n 0)" savecurrent=false}
C {lab_pin.sym} -1060 -1030 1 0 {name=l57 lab=p[1]}
C {gnd.sym} -1060 -970 0 0 {name=g16 lab=0}
C {vsource.sym} -800 -1000 0 0 {name=Vp0 value="PWL(0 0 1n 0)" savecurrent=false}
C {lab_pin.sym} -800 -1030 1 0 {name=l58 lab=p[0]}
C {gnd.sym} -800 -970 0 0 {name=g17 lab=0}
C {vsource.sym} -3400 -750 0 0 {name=Vn10 value="PWL(0 0 1n 0)" savecurrent=false}
C {lab_pin.sym} -3400 -780 1 0 {name=l59 lab=n[10]}
C {gnd.sym} -3400 -720 0 0 {name=g18 lab=0}
C {vsource.sym} -3140 -750 0 0 {name=Vn9 value="PWL(0 0 1n 0)" savecurrent=false}
C {lab_pin.sym} -3140 -780 1 0 {name=l60 lab=n[9]}
C {gnd.sym} -3140 -720 0 0 {name=g19 lab=0}
C {vsource.sym} -2880 -750 0 0 {name=Vn8 value="PWL(0 0 1n 0)" savecurrent=false}
C {lab_pin.sym} -2880 -780 1 0 {name=l61 lab=n[8]}
C {gnd.sym} -2880 -720 0 0 {name=g20 lab=0}
C {vsource.sym} -2620 -750 0 0 {name=Vn7 value="PWL(0 0 1n 0)" savecurrent=false}
C {lab_pin.sym} -2620 -780 1 0 {name=l62 lab=n[7]}
C {gnd.sym} -2620 -720 0 0 {name=g21 lab=0}
C {vsource.sym} -2360 -750 0 0 {name=Vn6 value="PWL(0 0 1n 0)" savecurrent=false}
C {lab_pin.sym} -2360 -780 1 0 {name=l63 lab=n[6]}
C {gnd.sym} -2360 -720 0 0 {name=g22 lab=0}
C {vsource.sym} -2100 -750 0 0 {name=Vn5 value="PWL(0 0 1n 0)" savecurrent=false}
C {lab_pin.sym} -2100 -780 1 0 {name=l64 lab=n[5]}
C {gnd.sym} -2100 -720 0 0 {name=g23 lab=0}
C {vsource.sym} -1840 -750 0 0 {name=Vn4 value="PWL(0 0 1n 0)" savecurrent=false}
C {lab_pin.sym} -1840 -780 1 0 {name=l65 lab=n[4]}
C {gnd.sym} -1840 -720 0 0 {name=g24 lab=0}
C {vsource.sym} -1580 -750 0 0 {name=Vn3 value="PWL(0 0 1n 0)" savecurrent=false}
C {lab_pin.sym} -1580 -780 1 0 {name=l66 lab=n[3]}
C {gnd.sym} -1580 -720 0 0 {name=g25 lab=0}
C {vsource.sym} -1320 -750 0 0 {name=Vn2 value="PWL(0 0 1n 0)" savecurrent=false}
C {lab_pin.sym} -1320 -780 1 0 {name=l67 lab=n[2]}
C {gnd.sym} -1320 -720 0 0 {name=g26 lab=0}
C {vsource.sym} -1060 -750 0 0 {name=Vn1 value="PWL(0 0 1n 0)" savecurrent=false}
C {lab_pin.sym} -1060 -780 1 0 {name=l68 lab=n[1]}
C {gnd.sym} -1060 -720 0 0 {name=g27 lab=0}
C {vsource.sym} -800 -750 0 0 {name=Vn0 value="PWL(0 0 1n 0)" savecurrent=false}
C {lab_pin.sym} -800 -780 1 0 {name=l69 lab=n[0]}
C {gnd.sym} -800 -720 0 0 {name=g28 lab=0}
C {vsource.sym} -3400 -500 0 0 {name=Vm10 value="PWL(0 0 1n 0)" savecurrent=false}
C {lab_pin.sym} -3400 -530 1 0 {name=l70 lab=m[10]}
C {gnd.sym} -3400 -470 0 0 {name=g29 lab=0}
C {vsource.sym} -3140 -500 0 0 {name=Vm9 value="PWL(0 0 1n 0)" savecurrent=false}
C {lab_pin.sym} -3140 -530 1 0 {name=l71 lab=m[9]}
C {gnd.sym} -3140 -470 0 0 {name=g30 lab=0}
C {vsource.sym} -2880 -500 0 0 {name=Vm8 value="PWL(0 0 1n 0)" savecurrent=false}
C {lab_pin.sym} -2880 -530 1 0 {name=l72 lab=m[8]}
C {gnd.sym} -2880 -470 0 0 {name=g31 lab=0}
C {vsource.sym} -2620 -500 0 0 {name=Vm7 value="PWL(0 0 1n 0)" savecurrent=false}
C {lab_pin.sym} -2620 -530 1 0 {name=l73 lab=m[7]}
C {gnd.sym} -2620 -470 0 0 {name=g32 lab=0}
C {vsource.sym} -2360 -500 0 0 {name=Vm6 value="PWL(0 0 1n 0)" savecurrent=false}
C {lab_pin.sym} -2360 -530 1 0 {name=l74 lab=m[6]}
C {gnd.sym} -2360 -470 0 0 {name=g33 lab=0}
C {vsource.sym} -2100 -500 0 0 {name=Vm5 value="PWL(0 0 1n 0)" savecurrent=false}
C {lab_pin.sym} -2100 -530 1 0 {name=l75 lab=m[5]}
C {gnd.sym} -2100 -470 0 0 {name=g34 lab=0}
C {vsource.sym} -1840 -500 0 0 {name=Vm4 value="PWL(0 0 1n 0)" savecurrent=false}
C {lab_pin.sym} -1840 -530 1 0 {name=l76 lab=m[4]}
C {gnd.sym} -1840 -470 0 0 {name=g35 lab=0}
C {vsource.sym} -1580 -500 0 0 {name=Vm3 value="PWL(0 0 1n 0)" savecurrent=false}
C {lab_pin.sym} -1580 -530 1 0 {name=l77 lab=m[3]}
C {gnd.sym} -1580 -470 0 0 {name=g36 lab=0}
C {vsource.sym} -1320 -500 0 0 {name=Vm2 value="PWL(0 0 1n 0)" savecurrent=false}
C {lab_pin.sym} -1320 -530 1 0 {name=l78 lab=m[2]}
C {gnd.sym} -1320 -470 0 0 {name=g37 lab=0}
C {vsource.sym} -1060 -500 0 0 {name=Vm1 value="PWL(0 0 1n 0)" savecurrent=false}
C {lab_pin.sym} -1060 -530 1 0 {name=l79 lab=m[1]}
C {gnd.sym} -1060 -470 0 0 {name=g38 lab=0}
C {vsource.sym} -800 -500 0 0 {name=Vm0 value="PWL(0 0 1n 0)" savecurrent=false}
C {lab_pin.sym} -800 -530 1 0 {name=l80 lab=m[0]}
C {gnd.sym} -800 -470 0 0 {name=g39 lab=0}
C {code_shown.sym} 400 -350 0 0 {name=control only_toplevel=true value=".param tsample=20n tlong=1u tgap=1n tbit=6n tmsb=15n tedge=100p
.csparam supply=\{vdd\}
.csparam sample_time=\{tsample\}
.csparam long_time=\{tlong\}
.csparam gap=\{tgap\}
.csparam bit_time=\{tbit\}
.csparam msb_time=\{tmsb\}
.csparam edge=\{tedge\}
* abstol is the default 1e-12 A. At 1e-15 A a run at ihp-sg13g2 ss_cold took
* 121,724 Newton iterations over 6,506 time points (323 s) while the reference
* currents wandered about zero, and 8,847 over 2,684 (25 s) at 1e-12 A, with
* the same settling and energy at every corner of both kits
.options reltol=1e-4 vntol=1e-9 abstol=1e-12 klu

.control
set numdgt=10
save v(top) v(vrefp) v(vrefn) v(vcm) i(vrefp) i(vrefn) i(vcm)

* Inputs as shares of the supply: mid-supply sampled long from the operating
* point, three converted (0, 6/7 and full scale), and mid-supply sampled for
* the short time right after full scale. Of eight inputs spread from 0 to full
* scale, the slowest MSB step up came at 5/7 to full scale and the slowest
* step down at 0, so these three keep both.
let share = vector(5)
let share[0] = 0.5
let share[1] = 0
let share[2] = 6 / 7
let share[3] = 1
let share[4] = 0.5
let slots = length(share)
let converted = slots - 2

* Time the conversions: sample fall, plates to vcm, decisions 1 and 2, and
* the next sample rise. Every later decision follows at one bit time.
let rise = vector(slots)
let fall = vector(slots)
let bottom = vector(slots)
let first = vector(slots)
let second = vector(slots)
let rise[0] = 0
let c = 0
while c < slots
  let hold = $&sample_time
  if c = 0
    let hold = $&long_time
  end
  let fall[c] = rise[c] + $&edge + hold
  let bottom[c] = fall[c] + $&edge + $&gap
  let first[c] = bottom[c] + $&edge + $&bit_time
  let second[c] = first[c] + $&msb_time
  if c < slots - 1
    let rise[c + 1] = second[c] + 10 * $&bit_time + $&edge
    if c = 0
      let rise[c + 1] = first[c] + 3 * $&edge
    end
  end
  let c = c + 1
end
let finish = first[slots - 1] + $&edge

* Sample each input, change the input while the plates sit at vcm, and
* move every plate to vcm after sampling
set sample_wave = ( 0 $&supply )
let level = share[0] * $&supply
set input_wave = ( 0 $&level )
let c = 0
while c < slots
  let t1 = fall[c]
  let t2 = t1 + $&edge
  set sample_wave = ( $sample_wave $&t1 $&supply $&t2 0 )
  if c < slots - 1
    let t3 = rise[c + 1]
    let t4 = t3 + $&edge
    set sample_wave = ( $sample_wave $&t3 0 $&t4 $&supply )
    let t1 = bottom[c]
    let t2 = t1 + $&edge
    let from = share[c] * $&supply
    let to = share[c + 1] * $&supply
    set input_wave = ( $input_wave $&t1 $&from $&t2 $&to )
  end
  let c = c + 1
end
alter @vsample[pwl] = [ $sample_wave ]
alter @vin[pwl] = [ $input_wave ]

* The plate leaves vcm at its decision and its reference gate opens one
* edge later, so no two gates of a plate are on together
foreach k 10 9 8 7 6 5 4 3 2 1 0
  let decision = 11 - $k
  set plate = ( 0 0 )
  let c = 0
  while c < slots
    let t1 = bottom[c]
    let t2 = t1 + $&edge
    set plate = ( $plate $&t1 0 $&t2 $&supply )
    if c < slots - 1
      let at = second[c] + (decision - 2) * $&bit_time
      if decision = 1
        let at = first[c]
      end
      if c = 0
        let at = first[0]
      end
      let t3 = at + $&edge
      set plate = ( $plate $&at $&supply $&t3 0 )
    end
    let c = c + 1
  end
  alter @vm\{$k\}[pwl] = [ $plate ]
end

* Run the conversions, pausing at every decision
* The comparator and the sequencer are this loop: a decision of 1 (X below
* vcm) moves the bit to vrefp, a 0 to vrefn, and the bit's reference gate is
* closed again before the next sample. Each pause is asked for half an edge
* early, because a stop at an exact time was seen to be passed over, and the
* plate's edge at the decision holds the pause to that time. The condition is
* deleted once met, since it stays true. A pause after the decision is counted
* as late and fails the post script.
let decided = vector(11 * converted)
let code = vector(slots)
let late = 0
let started = 0
let c = 1
while c <= converted
  let value = 0
  let decision = 1
  while decision < 13
    let at = second[c] + (decision - 2) * $&bit_time
    if decision = 1
      let at = first[c]
    end
    let early = at - $&edge / 2
    stop when time > $&early
    if started = 0
      tran 5n $&finish
      let started = 1
    else
      resume
    end
    delete all
    let last = length(v(top)) - 1
    if time[last] > at
      let late = late + 1
    end
    let level = v(top)[last]
    let bit = level lt v(vcm)[last]
    let value = 2 * value + bit
    if decision < 12
      let decided[(c - 1) * 11 + decision - 1] = bit
      let k = 11 - decision
      set high = ( 0 0 )
      set low = ( 0 0 )
      let done = 1
      while done <= c
        let when = second[done] + (decision - 2) * $&bit_time
        if decision = 1
          let when = first[done]
        end
        let t1 = when + $&edge
        let t2 = t1 + $&edge
        let t3 = rise[done + 1] - $&edge
        let t4 = rise[done + 1]
        let p_level = decided[(done - 1) * 11 + decision - 1] * $&supply
        let n_level = $&supply - p_level
        set high = ( $high $&t1 0 $&t2 $&p_level $&t3 $&p_level $&t4 0 )
        set low = ( $low $&t1 0 $&t2 $&n_level $&t3 $&n_level $&t4 0 )
        let done = done + 1
      end
      set bit_name = \\"$&k\\"
      alter @vp\{$bit_name\}[pwl] = [ $high ]
      alter @vn\{$bit_name\}[pwl] = [ $low ]
    end
    let decision = decision + 1
  end
  let code[c] = value
  let c = c + 1
end
resume

* Keep X and the reference currents for the post script
set wr_singlescale
set wr_vecnames
wrdata convert.dat v(top) i(vrefp) i(vrefn) i(vcm)

* Write the schedule and the codes
let edge_time = $&edge
let vrefp_level = v(vrefp)[0]
let vrefn_level = v(vrefn)[0]
let vcm_level = v(vcm)[0]
let pauses_late = late
let conversions = converted
set names = ( edge_time vrefp_level vrefn_level vcm_level pauses_late conversions )
* foreach takes words only, so these lists name every slot and every converted
* input by hand and must follow the share vector above
foreach c 0 1 2 3 4
  let share_$c = share[$c]
  let rise_$c = rise[$c]
  let first_$c = first[$c]
  let second_$c = second[$c]
  set names = ( $names share_$c rise_$c first_$c second_$c )
end
foreach c 1 2 3
  let code_$c = code[$c]
  set names = ( $names code_$c )
end
print $names > schedule.txt
.endc"}
