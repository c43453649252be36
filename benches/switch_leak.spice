mid-supply gate leakage at ff, high supply, 125 C
* Run it with benches/switch_ron.tcl KIT, which writes switch_leak_kit.spice
* (model section, supply, devices) and the kit's .spiceinit beside this deck.
.include switch_leak_kit.spice
.temp 125

* supply, the plate side held at mid-supply, the far side at either rail
vdd vdd 0 {supply}
vlow low 0 0
vhigh high 0 {supply}
vplate plate 0 {vmid}

* sense the plate side of each gate, the on gate 1 mV across
vsense1 plate a1 0
vsense2 plate a2 0
vsense3 plate a3 0
vsense4 plate a4 0
von b3 plate 1m

.control
set num_threads=1
op

* off current per um towards each rail, and the on R x W in ohm um
let leak_low = abs(i(vsense1))
let leak_high = abs(i(vsense2))
let on_mid = 1m / abs(i(vsense3))
let vcm_leak_high = abs(i(vsense4))
echo "figure leak_low $&leak_low"
echo "figure leak_high $&leak_high"
echo "figure on_mid $&on_mid"
echo "figure vcm_leak_high $&vcm_leak_high"
.endc
.end
