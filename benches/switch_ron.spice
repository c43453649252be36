switch on-resistance at ss, low supply
* Run it with benches/switch_ron.tcl KIT, which writes switch_ron_kit.spice
* (model section, supply, devices) and the kit's .spiceinit beside this deck.
* The vcm gate passes vcm only, so its figure is taken at vcm; the other gates'
* are the worst from 0 to the supply, and the reference switches' at their rail.
* Without the kit's spinit on sky130A the figures shift by up to 7%.
.include switch_ron_kit.spice
.csparam supply={supply}
.csparam vmid={vmid}
.temp -40

* supply and channel
vdd vdd 0 {supply}
vch ch 0 0

* hold each device 1 mV across, centred on the channel voltage
vlo1 a1 ch -0.5m
vhi1 b1 ch 0.5m
vlo2 a2 ch -0.5m
vhi2 b2 ch 0.5m
vlo3 a3 ch -0.5m
vhi3 b3 ch 0.5m
vlo4 a4 ch -0.5m
vhi4 b4 ch 0.5m
vlo5 a5 ch -0.5m
vhi5 b5 ch 0.5m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach celsius -40 125
  option temp=$celsius
  dc vch 0 $&supply 0.01

  * R x W in ohm um, every device 1 um wide
  let mid_gate = 1m/abs(i(vhi1))
  let tg = 1m/abs(i(vhi2))
  let vrefp = 1m/abs(i(vhi3))
  let vrefn = 1m/abs(i(vhi4))
  let vcm_gate = 1m/abs(i(vhi5))
  wrdata switch_ron_c$celsius mid_gate tg vrefp vrefn vcm_gate

  echo "corner ss $&supply V $celsius C"
  meas dc mid_gate_worst max mid_gate
  meas dc tg_worst max tg
  meas dc mid_gate_vcm find mid_gate at=$&vmid
  meas dc tg_vcm find tg at=$&vmid
  meas dc vrefp_at_vdd find vrefp at=$&supply
  meas dc vrefp_at_vcm find vrefp at=$&vmid
  meas dc vrefn_at_0 find vrefn at=0
  meas dc vrefn_at_vcm find vrefn at=$&vmid
  meas dc vcm_gate_at_vcm find vcm_gate at=$&vmid

  * figures the sizing reads
  echo "figure mid_gate $celsius $&mid_gate_worst"
  echo "figure tg $celsius $&tg_worst"
  echo "figure vrefp $celsius $&vrefp_at_vdd"
  echo "figure vrefn $celsius $&vrefn_at_0"
  echo "figure vcm_gate $celsius $&vcm_gate_at_vcm"
end
.endc
.end
