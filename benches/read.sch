v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {rom.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -60 -70 0 0 {name=l1 lab=clk}
C {lab_pin.sym} -60 -50 0 0 {name=l2 lab=a[3]}
C {lab_pin.sym} -60 -30 0 0 {name=l3 lab=a[2]}
C {lab_pin.sym} -60 -10 0 0 {name=l4 lab=a[1]}
C {lab_pin.sym} -60 10 0 0 {name=l5 lab=a[0]}
C {lab_pin.sym} -60 30 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} -60 50 0 0 {name=l7 lab=0}
C {lab_pin.sym} 60 -70 0 1 {name=l8 lab=q[7]}
C {lab_pin.sym} 60 -50 0 1 {name=l9 lab=q[6]}
C {lab_pin.sym} 60 -30 0 1 {name=l10 lab=q[5]}
C {lab_pin.sym} 60 -10 0 1 {name=l11 lab=q[4]}
C {lab_pin.sym} 60 10 0 1 {name=l12 lab=q[3]}
C {lab_pin.sym} 60 30 0 1 {name=l13 lab=q[2]}
C {lab_pin.sym} 60 50 0 1 {name=l14 lab=q[1]}
C {lab_pin.sym} 60 70 0 1 {name=l15 lab=q[0]}
C {vsource.sym} 400 -400 0 0 {name=Vdd value="PWL(0 0 \{tramp\} \{vdd\})" savecurrent=false}
C {lab_pin.sym} 400 -430 1 0 {name=l16 lab=vdd}
C {gnd.sym} 400 -370 0 0 {name=g1 lab=0}
C {vsource.sym} 600 -400 0 0 {name=Vclk value="PWL(0 0 1n 0)" savecurrent=false}
C {lab_pin.sym} 600 -430 1 0 {name=l17 lab=clk}
C {gnd.sym} 600 -370 0 0 {name=g2 lab=0}
C {vsource.sym} 800 -400 0 0 {name=Va3 value="PWL(0 0 1n 0)" savecurrent=false}
C {lab_pin.sym} 800 -430 1 0 {name=l18 lab=a[3]}
C {gnd.sym} 800 -370 0 0 {name=g3 lab=0}
C {vsource.sym} 1000 -400 0 0 {name=Va2 value="PWL(0 0 1n 0)" savecurrent=false}
C {lab_pin.sym} 1000 -430 1 0 {name=l19 lab=a[2]}
C {gnd.sym} 1000 -370 0 0 {name=g4 lab=0}
C {vsource.sym} 1200 -400 0 0 {name=Va1 value="PWL(0 0 1n 0)" savecurrent=false}
C {lab_pin.sym} 1200 -430 1 0 {name=l20 lab=a[1]}
C {gnd.sym} 1200 -370 0 0 {name=g5 lab=0}
C {vsource.sym} 1400 -400 0 0 {name=Va0 value="PWL(0 0 1n 0)" savecurrent=false}
C {lab_pin.sym} 1400 -430 1 0 {name=l21 lab=a[0]}
C {gnd.sym} 1400 -370 0 0 {name=g6 lab=0}
C {capa.sym} 400 -150 0 0 {name=Cq7 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 -180 1 0 {name=l22 lab=q[7]}
C {gnd.sym} 400 -120 0 0 {name=g7 lab=0}
C {capa.sym} 520 -150 0 0 {name=Cq6 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 520 -180 1 0 {name=l23 lab=q[6]}
C {gnd.sym} 520 -120 0 0 {name=g8 lab=0}
C {capa.sym} 640 -150 0 0 {name=Cq5 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 640 -180 1 0 {name=l24 lab=q[5]}
C {gnd.sym} 640 -120 0 0 {name=g9 lab=0}
C {capa.sym} 760 -150 0 0 {name=Cq4 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 760 -180 1 0 {name=l25 lab=q[4]}
C {gnd.sym} 760 -120 0 0 {name=g10 lab=0}
C {capa.sym} 880 -150 0 0 {name=Cq3 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 880 -180 1 0 {name=l26 lab=q[3]}
C {gnd.sym} 880 -120 0 0 {name=g11 lab=0}
C {capa.sym} 1000 -150 0 0 {name=Cq2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 -180 1 0 {name=l27 lab=q[2]}
C {gnd.sym} 1000 -120 0 0 {name=g12 lab=0}
C {capa.sym} 1120 -150 0 0 {name=Cq1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1120 -180 1 0 {name=l28 lab=q[1]}
C {gnd.sym} 1120 -120 0 0 {name=g13 lab=0}
C {capa.sym} 1240 -150 0 0 {name=Cq0 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1240 -180 1 0 {name=l29 lab=q[0]}
C {gnd.sym} 1240 -120 0 0 {name=g14 lab=0}
C {code_shown.sym} 400 50 0 0 {name=control only_toplevel=true value=".param tramp=10n tfirst=30n tperiod=20n thigh=10n twindow=10n tedge=100p thold=2u
.csparam supply=\{vdd\}
.csparam ramp=\{tramp\}
.csparam period=\{tperiod\}
.csparam high=\{thigh\}
.csparam window=\{twindow\}
.csparam edge=\{tedge\}
.csparam first=\{tfirst\}
.csparam hold=\{thold\}
.csparam least_high=\{tleast_high\}
.csparam least_low=\{tleast_low\}
.csparam least_period=\{tleast_period\}
.csparam setup=\{tsetup\}
.csparam address_hold=\{taddress_hold\}
* Trapezoidal integration with some damping, because the plain rule rang and
* stopped one ihp-sg13g2 mismatch sample with a timestep too small
.options reltol=1e-3 klu xmu=0.4

.control
set numdgt=10

* Read words 0 to 15 in turn, the last with clk held high for the hold time
let reads = 16
let word = vector(16)
let rise = vector(16)
let width = vector(16)
let change = vector(16)
let k = 0
while k < reads
  let word[k] = k
  let width[k] = $&high
  let k = k + 1
end
let width[15] = $&hold

* Read word 3 with the least high time, word 6 after the least low time and
* the least period, and word 7 the least period after word 6
let width[3] = $&least_high
let width[5] = $&least_period - $&least_low
let width[6] = $&least_period / 2
let rise[0] = $&first
let k = 1
while k < reads
  let rise[k] = rise[k - 1] + $&period
  if k = 6
    let rise[k] = rise[k - 1] + $&least_period
  end
  if k = 7
    let rise[k] = rise[k - 1] + $&least_period
  end
  let k = k + 1
end

* Move the address as clk falls, within the hold after one read and the setup
* before the next, so that the two share their time steps, but to word 8 at the
* least hold after word 7's rising clk and to word 12 at the least setup before
* its rising clk
let k = 1
while k < reads
  let change[k] = rise[k - 1] + width[k - 1]
  if change[k] < rise[k - 1] + $&address_hold
    let change[k] = rise[k - 1] + $&address_hold
  end
  if change[k] > rise[k] - $&setup
    let change[k] = rise[k] - $&setup
  end
  let k = k + 1
end
let change[8] = rise[7] + $&address_hold
let change[12] = rise[12] - $&setup

* Give clk its edges, 50% on the schedule, high from the supply ramp until
* the low phase before the first read
let fall = rise[0] - $&period + $&high
let t1 = fall - $&edge / 2
let t2 = t1 + $&edge
set clk_wave = ( 0 0 $&ramp $&supply $&t1 $&supply $&t2 0 )
let k = 0
while k < reads
  let t1 = rise[k] - $&edge / 2
  let t2 = t1 + $&edge
  let t3 = t1 + width[k]
  let t4 = t3 + $&edge
  set clk_wave = ( $clk_wave $&t1 0 $&t2 $&supply $&t3 $&supply $&t4 0 )
  let k = k + 1
end
alter @vclk[pwl] = [ $clk_wave ]

* Give each address bit its level of each word, rising with the supply
foreach bit 0 1 2 3
  let level = (floor(word[0] / 2^$bit) - 2 * floor(word[0] / 2^($bit + 1))) * $&supply
  set wave = ( 0 0 $&ramp $&level )
  let k = 1
  while k < reads
    let t1 = change[k] - $&edge / 2
    let t2 = t1 + $&edge
    let from = (floor(word[k - 1] / 2^$bit) - 2 * floor(word[k - 1] / 2^($bit + 1))) * $&supply
    let to = (floor(word[k] / 2^$bit) - 2 * floor(word[k] / 2^($bit + 1))) * $&supply
    set wave = ( $wave $&t1 $&from $&t2 $&to )
    let k = k + 1
  end
  alter @va\{$bit\}[pwl] = [ $wave ]
end

* Ramp the supply in ten straight pieces, because a longer step through the
* ramp stopped ihp-sg13g2 runs with a timestep too small
set vdd_wave = ( 0 0 )
let piece = 1
while piece <= 10
  let t_piece = $&ramp * piece / 10
  let v_piece = $&supply * piece / 10
  set vdd_wave = ( $vdd_wave $&t_piece $&v_piece )
  let piece = piece + 1
end
alter @vdd[pwl] = [ $vdd_wave ]

* Run with a step ceiling, so that the long hold is not passed over in a few steps
let stop = rise[reads - 1] + $&hold + $&period
tran 50p $&stop 0 100n

* Keep clk, q and the bitlines for the post script
set wr_singlescale
set wr_vecnames
wrdata read.dat clk \\"q[7]\\" \\"q[6]\\" \\"q[5]\\" \\"q[4]\\" \\"q[3]\\" \\"q[2]\\" \\"q[1]\\" \\"q[0]\\" \\"xdut.bl[0]\\" \\"xdut.bl[1]\\" \\"xdut.bl[2]\\" \\"xdut.bl[3]\\" \\"xdut.bl[4]\\" \\"xdut.bl[5]\\" \\"xdut.bl[6]\\" \\"xdut.bl[7]\\" \\"xdut.bl[8]\\" \\"xdut.bl[9]\\" \\"xdut.bl[10]\\" \\"xdut.bl[11]\\" \\"xdut.bl[12]\\" \\"xdut.bl[13]\\" \\"xdut.bl[14]\\" \\"xdut.bl[15]\\" xdut.strobe

* Write the schedule
let supply_level = $&supply
let edge_time = $&edge
let high_time = $&high
let window_time = $&window
let word_count = 16
let bit_count = 8
let hold_time = $&hold
let read_count = reads
set names = ( supply_level edge_time high_time window_time hold_time read_count word_count bit_count )
let k = 0
while k < reads
  let rise_$&k = rise[k]
  let word_$&k = word[k]
  set names = ( $names rise_$&k word_$&k )
  let k = k + 1
end
print $names > schedule.txt
.endc"}
