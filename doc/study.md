# alocap study

## Switch sizing at the cold corner

The bottom-plate switches and the top-plate gates of the bridge DAC are sized from on-resistance measured at ss and 1.62 V. `alo::dac::switch_sizes` and `alo::dac::top_switch_sizes` read the measured R x W products from the `switch` key of the kit file and scale them by the unit capacitance, so when the models change you re-run the deck below and update that key. The `vin` gates are LVT transmission gates (`sky130_fd_pr__nfet_01v8_lvt` at L 0.15 um with `sky130_fd_pr__pfet_01v8_lvt` at L 0.5 um), drawn at the lengths of the kit file's `switch mid_gate` entry. The `vcm` and top-plate gates pass `vcm` only, and they pair the same LVT NMOS with a standard-Vt `sky130_fd_pr__pfet_01v8` at L 0.15 um (the kit file's `switch vcm_gate` entry), because the LVT PMOS leaks too much at 125 C (subsection Off current at the fast corner). The `vrefp` and `vrefn` switches are a standard-Vt PMOS and NMOS at L 0.15 um. A kit file without a `vcm_gate` entry, as ihp-sg13g2's, draws its `vcm` and top-plate gates as its `vin` gates.

### On-resistance

`benches/switch_ron.spice` holds each 1 um device 1 mV across, with both terminals at the channel voltage, and sweeps that voltage from 0 to VDD in 10 mV steps at -40 C and at 125 C. On sky130A it uses the `ss` section of `libs.tech/combined/sky130.lib.spice`, the model set that sign-off simulates, with the kit's `spinit` (`ngbehavior=hsa`, as in sign-off). `benches/switch_ron.tcl` writes the kit's part of the deck (models, devices, supply) from the kit file and runs it in a folder of its own:

```
tclsh benches/switch_ron.tcl sky130A        # or ihp-sg13g2; runs in build/KIT/switch_ron
```

It prints the figures below and writes the whole sweep to `switch_ron_c-40` and `switch_ron_c125` in its run folder. The row at L 0.35 um is the same runner with `-lengths "0.15 0.35"`.

| device | channel voltage | R x W at -40 C | R x W at 125 C |
|---|---|---|---|
| `vin` gate: LVT pair, L 0.15 and 0.5 um | worst from 0 to VDD | 53.5 kohm um (at 0.87 V) | 20.7 kohm um (at 0.99 V) |
| `vin` gate | 0.81 V (`vcm`) | 30.5 kohm um | 9.81 kohm um |
| LVT pair, L 0.15 and 0.35 um | worst from 0 to VDD | 28.1 kohm um (at 0.86 V) | 13.6 kohm um (at 0.97 V) |
| `vcm` gate: LVT NMOS and standard-Vt PMOS, L 0.15 um | 0.81 V (`vcm`) | 37.4 kohm um | 10.0 kohm um |
| standard-Vt transmission gate, L 0.15 um | worst from 0 to VDD | 1.27 Mohm um (at 0.88 V) | 22.9 kohm um (at 0.86 V) |
| `vrefp` PMOS, gate at 0 | source at 1.62 V | 4.73 kohm um | 4.57 kohm um |
| `vrefn` NMOS, gate at VDD | source at 0 | 831 ohm um | 1.38 kohm um |

`tests/switch_ron.test` checks the `vin` gate's figure by a second simulation. It settles a 1 pF load through ten 1 um gates in parallel, from 0.86 V to 0.88 V at -40 C, and takes R x W from the time constant. That run gave 53.1 kohm um against the 53.5 kohm um of the sweep. The same settling from 0.805 V to 0.815 V through the `vcm` gate gave 39.0 kohm um against its 37.4 kohm um.

At the cold corner the standard-Vt gate is 24 times worse than the `vin` gate near mid-supply, which is why the `vin` gates take the LVT devices. The `vcm` and top-plate gates see only `vcm`, where the LVT NMOS carries the current: with the standard-Vt PMOS their figure there is 1.23 times the `vin` gate's figure at `vcm` and 0.70 times its worst. Their figure is the one at `vcm`, and it falls steeply below `vcm` (29.4 kohm um at 0.80 V) and rises steeply above it (48.1 kohm um at 0.82 V). The cold corner binds the gates, and the `vrefp` PMOS is 3.5% worse cold than hot. The `vrefn` NMOS is bound by the hot corner. The sizing uses the worst of the two temperatures for each device, the worst channel voltage for the `vin` gates and `vcm` for the others.

### Off current at the fast corner

The same runner then takes the gates to the fast corner (ff, 1.98 V, 125 C) with `benches/switch_leak.spice`. It holds one side of the `vin` gate at mid-supply and reads the off current per um with the far side at 0 (`leak_low`, as a `vin` gate sees it with the input at the bottom rail, or a `vcm` gate with its plate at `vrefn`) and at the supply (`leak_high`, as a `vin` gate sees it with its plate at `vrefp`), and the on R x W at mid-supply. It then reads the `vcm` gate's off current with its far side at the supply (`vcm_leak_high`), which is what a plate at `vrefp` loses into `vcm`.

| gate at ff, 1.98 V, 125 C | towards 0 | towards the supply | on at mid-supply |
|---|---|---|---|
| LVT pair, L 0.15 and 0.35 um | 0.62 nA per um | 604 nA per um | 1.84 kohm um |
| `vin` gate: LVT pair, L 0.15 and 0.5 um | 0.62 nA per um | 137 nA per um | 1.98 kohm um |
| `vcm` gate: LVT NMOS and standard-Vt PMOS, L 0.15 um | | 34.5 nA per um | |

Towards 0 the off current is the LVT NMOS's and towards the supply the PMOS's. A plate at `vrefp` sits 0.99 V above `vcm` and above a mid-scale input, and its off PMOS devices draw it towards both through the `vrefp` PMOS, while a plate at `vrefn` loses a thousandth of that. With LVT PMOS devices at L 0.35 um in all three gates, a plate at `vrefp` settled 0.7% short of it at ff_hot (1.9725 V for bit 10), so a step up fell 0.69% short of the step down (section Weights that describe the converter). With the figures above a unit's off current towards the supply falls from 1.27 uA to 0.25 uA: the `vin` gates' 1.34 um at 137 nA per um and the `vcm` gates' 1.87 um at 34.5 nA per um. The LVT PMOS at L 0.7 um leaks 43.5 nA per um, but at 84.2 kohm um cold it would make the `vin` gates 3.0 times wider than at L 0.35 um, with their plate load; at L 0.5 um they are 1.9 times wider. `tests/switch_ron.test` checks `leak_low` by discharging a capacitor at mid-supply through a 10 um gate, which gave 0.638 nA per um, and `vcm_leak_high` by charging one from the supply through a 10 um `vcm` gate, which gave 34.0 nA per um. On ihp-sg13g2 the discharge gave 20.1 nA against 20.3 nA.

Note that the `vrefp` figure assumes the reference equals VDD. With `vrefp` at 1.2 V the PMOS reads 15.2 kohm um at -40 C (same deck, `switch_ron_c-40`), so the `vrefp` width must be recomputed if the reference is taken below the supply.

### Sizing rule

During a DAC step, the switching bit's bottom plate is pulled to the reference through its own switch while the rest of the array holds X through its `vcm` gates. Every switch is sized per unit, so a bit of weight k in the 64-unit array sees a time constant

    tau_k = C (R_ref (64 - k) + R_vcm k) / 64

where C is the unit and R_ref and R_vcm are the resistances of one unit's worth of switch. For the MSB step this is the 640 fF bit in series with the other 640 fF, about 320 fF, through both switches. The reference switches and the `vcm` gates are given the same per-unit resistance R_u, so every bit, the MSB step included, settles with tau = R_u C. Settling to 0.5 LSB at 11 bits takes ln(4096) = 8.3 time constants. With a margin of 1.5 on the 5 ns settle row, R_u C must stay below 0.40 ns, which is 20 kohm for a 20 fF unit.

While sampling, each bottom plate follows `vin` through its gate and X is held at `vcm` by the top-plate gate, so tau = R_vin C + R_top N C for a node that carries N units. The sample time is 20 ns, and with the same 8.3 time constants and a margin of 1.2, tau must stay below 2.00 ns. 0.4 of that goes to the `vin` gates and the rest to the top-plate gate. The gate at X then keeps the 1.20 ns it had under the first rule (margin 1.5, a quarter to the `vin` gates), while the `vin` gates are half as wide. They carry much of each plate's load and leak onto the plates at 125 C (section Acquisition at ff_hot on ihp-sg13g2), while the gate at X loads only X.

The margin of 1.2 is the one that the measured acquisition supports. On the ihp-sg13g2 DAC of the CI run of commit 06e47ad, the `convert` run at ss_cold rerun at reltol 1e-5 gives an acquisition error of 0.028 LSB, where the rule's time constant of 2.00 ns gives 0.046 LSB (`tclsh benches/convert_hand.tcl`, `acquire_lsb` at -40 C), so the sample settles with an effective time constant of 1.90 ns, 5% faster than the rule, and the error stays 18 times below the 0.5 LSB of the `acquire` row. At the bench's reltol of 1e-4 the same run reads 0.004 LSB, because the error is then at the level of the solver's tolerance. The acquisition figure of the `convert` bench at every corner is the binding check of the rule, through the own rows `acquire` and, on ihp-sg13g2, `crossing_acquire_ff_low`. `alo::bridge_switch -bit top` checks the drawn gate at X and at B against the rule with the `vin` gates of every MSB bit, and fails when a margin falls below 1.2.

An error left at B reaches X reduced by about Ca/(Ca + 64 C), which is 0.021 at alpha 1.3. Pass the units at B and that factor as the fourth argument of `top_switch_sizes`, so the gate at B is sized for ln(4096 x 0.021) = 4.5 time constants instead of 8.3.

The per-unit widths for a 20 fF unit are listed below. They scale with the unit capacitance.

| switch | R x W used | per-unit width |
|---|---|---|
| `vin_n`, `vin_p` | 53.5 kohm um (-40 C) | 1.34 um each |
| `vcm_n`, `vcm_p` | 37.4 kohm um (-40 C, at `vcm`) | 1.87 um each |
| `vrefp` | 4.73 kohm um (-40 C) | 0.236 um |
| `vrefn` | 1.38 kohm um (125 C) | 0.069 um |

A bit's width is the per-unit width times its weight, raised to the kit minimum of 0.42 um and split into fingers of at most 4 um, each rounded up to 0.01 um. The reference switches are then widened for the plate's own load (next section). The widths below are fingers x width per finger, for both devices of a gate.

| switch | weight 1 | weight 32 |
|---|---|---|
| `vin_n`, `vin_p` | 1 x 1.34 um | 11 x 3.89 um |
| `vcm_n`, `vcm_p` | 1 x 1.87 um | 15 x 3.99 um |
| `vrefp` | 1 x 1.03 um | 4 x 3.69 um |
| `vrefn` | 1 x 0.42 um | 2 x 2.15 um |
| top-plate gate at X (64 units) | 10 x 3.99 um | |
| top-plate gate at B (33.3 units, factor 0.020) | 3 x 2.79 um | |

With these widths, the R x W figures used and bit 10's plate load, `tests/sizing.test` gives a MSB-step time constant of 0.40 ns (0.5 LSB after 3.3 ns) and a sampling time constant at X of 2.00 ns (0.5 LSB after 16.6 ns), and checks that bit 10's `vin` gates and the gate at X meet the sampling rule with a margin of 1.200 against a hand calculation on each kit, and miss it with 1% less width on either gate. These are estimates from the small-signal resistance. The binding figure is `convert.msb_settle_ns` on the extracted DAC at every corner, which also sees the wiring resistance and the control edges.

### Plate load

Each bottom plate carries, besides its MIM, the junctions and overlap of the six switch devices on it, the wiring of their fingers and the route to the array. This load, k times the bit's MIM, swings with the plate through its reference switch, so the MSB step's time constant is tau_ref (1/2 + k) + tau_vcm / 2 (section Settling against the hand figure). `alo::dac::plate_sizing` therefore widens each bit's `vrefp` and `vrefn` by 1 + 2k, which gives the reference switch back its half of the 0.40 ns. The `vin` and `vcm` gates keep their widths. A held plate's own load also takes part of the kick that the step couples through X, so the `vcm` gates do not see the plate load as the stepped plate's reference switch does, and on the bench the step at ss_cold, where those gates are weakest, settles within 0.3 ns of tt on both kits (section Conversion bench).

k is computed from the widths that the bit draws, with two figures of the kit's `switch plate` entry: a load per um of switch width on the plate (junction, overlap and finger wiring) and a fixed load for the route. `check/plate_load.py` fitted both to the eleven plates of the extracted DAC at tt. The figures are refitted whenever the switches change: a fit to a trial extraction drawn with the old figures, a build with the new ones, and a second fit. On sky130A they were refitted for the `vcm` gates' standard-Vt PMOS and the `vin` gates' LVT PMOS at L 0.5 um (the trial gave 1.252 fF per um and 23.8 fF, and the build with those 1.254 fF per um and 23.6 fF, which the kit file takes), and on ihp-sg13g2 when the mid-supply gates were drawn at 0.25 um. The CI run of commit 0188544 gives 1.254 fF per um and 23.6 fF on sky130A, and 1.457 fF per um and 49.8 fF on ihp-sg13g2, whose `vrefn` switches are now 3 times wider, against the kit's 1.47 fF and 50 fF (0.9% and 0.4%). The reference switches add to the load they are sized for, so the sizing starts from k = 0 and repeats until the drawn devices stop changing, which takes two or three passes.

| kit | load per um of switch width | route | k of bit 10 sized | k of bit 5 sized |
|---|---|---|---|---|
| sky130A | 1.25 fF | 23.6 fF | 0.475 | 1.672 |
| ihp-sg13g2 | 1.47 fF | 50 fF | 0.434 | 1.279 |

With the LVT PMOS at L 0.35 um in all three gates the sky130A figures were 1.58 fF per um and 22 fF (k of bit 10 0.411). The load per um of width fell with the `vin` gates 1.9 times wider, because the finger wiring is a smaller share of wider devices. The fit follows the extracted plates within 16% on sky130A (bit 4) and 21% on ihp-sg13g2 (bit 7), and the small bits carry the most, because the route does not shrink with the weight. `tests/sizing.test` compares bit 10's k and `vrefp` width with a hand calculation on each kit, and checks that a k of 1.6 widens both reference switches 4.2 times against a k of 0.

### Holding a plate at its reference

A decision moves a bit's plate from `vcm` to one reference, and the plate stays there through the later decisions while the off `vin` and `vcm` gates on it draw current towards `vin` and `vcm`. That current flows through the reference switch and the reference's rail, so the plate settles short of its reference by their drop, and the bit's step up differs from its step down. The difference acts as an offset that grows with each decision after the first, and it opens a gap or an overlap at the main carry, which a flip from `vrefn` to `vrefp` and the carry codes do not show, since each holds both steps. The `linearity` bench therefore measures both steps of each bit, and its 12-decision loop takes each decision's own step (section Linearity bench on the extracted DAC).

At ff_hot the off current is the PMOS devices' on sky130A and the NMOS devices' on ihp-sg13g2 (subsection Off current at the fast corner), so a plate at `vrefp` sits short of it on sky130A and a plate at `vrefn` above it on ihp-sg13g2.

- On sky130A the `vcm` and top-plate gates take a standard-Vt PMOS and the `vin` gates an LVT PMOS at L 0.5 um, which cuts a unit's off current towards the supply from 1.27 uA to 0.25 uA. Bit 10's step up is then 0.04% short of its step down at ff_hot (CI run of commit 0188544). With LVT PMOS devices at L 0.35 um in all three gates it was 0.69% short (3.5 LSB of the MSB's 512), and the loop missed 2 codes with a DNL of 2.19 LSB at the main carry (`signoff sim` of the `linearity` bench at commit b998e34 with the steps added).
- On ihp-sg13g2 the kit file widens the `vrefn` switches 3 times over the settling rule (`switch hold`). Bit 10's step down is then 0.08% short of its step up at ff_hot (CI run of commit 0188544), against 0.17% with the switch as the settling rule sizes it, where the DNL at ff_hot was 0.902 LSB. In trial runs (`signoff sim` of the `linearity` bench on copies), ten times left 0.036% but put the carry step error at 0.255 LSB, over its bound, with the wider switches' junctions on the plates, and about a fifth of the drop did not fall with the switch's width.

The same off current draws X towards `vcm` through the top-plate gates while X sits far from it, as after sampling an input near a rail. On sky130A at ff_hot, X at 1.88 V after sampling 0 V falls by 0.13 mV per ns before the first decision (the `convert` run of the CI run of commit 0188544, read from `convert.dat` between the time points at 1.0296 and 1.0329 us), against 2.74 mV per ns with the LVT PMOS at L 0.35 um in the gate at X (`signoff sim` of the `convert` bench at commit b998e34).

#### Closed-loop conversions across the main carry

`benches/carry_sweep.tcl` converts a sweep of inputs about mid-supply with the `convert` bench's own control script and timing, on the deck and extracted netlist of a `convert` run of `signoff`, and maps the raw codes with the trim ROM's S_m word (26624, S_m 52.000). It is a second simulation of what the `linearity` bench's loop predicts at the main carry (M 31 to 32). Each line below is one run, on one core, outside CI.

| DAC, corner | inputs, vin - vdd/2 | codes | missing | code 1024 | widest between the ends |
|---|---|---|---|---|---|
| LVT PMOS at L 0.35 um in all three gates (commit b998e34), ff_hot | 8 to 14 mV, steps of 0.25 mV | 1022 to 1029 | 1025, 1026, 1027 | 9.75 to 12.00 mV, 2.59 LSB | 1024 |
| the design now (CI run of commit 0188544), ff_hot | -8 to 4 mV, steps of 0.25 mV | 1017 to 1030 | none | -1.75 mV, one step | 1018, 1.29 LSB |
| the same, ff_hot | -2.6 to -0.6 mV, steps of 0.05 mV | 1023 to 1026 | none | -1.95 to -1.55 mV and -1.45 mV, 0.52 LSB | 1025, 0.67 LSB |
| the same, tt | -16 to -6 mV, steps of 0.25 mV | 1016 to 1029 | none | -10.00 to -9.75 mV, 0.57 LSB | 1018, 1.42 LSB |

The first run gives the codes of the closed-loop conversions that showed the fault, input for input. On the design now code 1024 is about half an LSB wide at ff_hot, a DNL near -0.5 LSB at the main carry, where the `linearity` bench's loop gives a largest DNL of 0.568 LSB at that corner. At -1.45 mV the fine sweep gives raw code 2055 between two inputs that give 2056, because the last decision there falls within the solver's tolerance of `vcm`. A width is one sweep step coarse. At tt the main carry lies near -10 mV, because the gate at X offsets X (section Energy against the Vcm-based switching formula).

### Switches on ihp-sg13g2

The kit has no low-Vt device, so the `vin`, `vcm` and top-plate gates are `sg13_lv_nmos` and `sg13_lv_pmos`, widened to meet the same time constants at the cold corner and drawn at L 0.25 um. A boosted gate was not chosen. It needs a bootstrap capacitor and several switches for each of the 24 gates, and a gate taken to vcm + VDD (1.98 V at ff_hot) sees that voltage against a plate that sits at `vrefn` or at a low input, which is above the rating of the lv devices. The same deck gives, at `mos_ss` and 1.08 V (`tclsh benches/switch_ron.tcl ihp-sg13g2`):

| device | R x W at -40 C | R x W at 125 C |
|---|---|---|
| transmission gate at L 0.25 um, worst from 0 to VDD | 33.3 kohm um | 13.4 kohm um |
| transmission gate at L 0.13 um, worst from 0 to VDD | 183 kohm um (at 0.55 V) | 17.1 kohm um |
| `vrefp` PMOS, source at 1.08 V | 2.41 kohm um | 2.79 kohm um |
| `vrefn` NMOS, source at 0 | 851 ohm um | 1.07 kohm um |

#### Gate length

The first DAC on this kit drew the gates at the least length, 0.13 um, where the cold corner is 23 times worse than tt (7.93 kohm um). The halo implant that sets the threshold of the shortest lv devices raises it most at the least length, so a longer gate is both stronger at the cold corner and weaker at the fast one. `tclsh benches/switch_ron.tcl ihp-sg13g2 -lengths "LN LP"` measures a pair at other lengths, at ss, 1.08 V and both temperatures, and at ff, 1.32 V and 125 C. The table gives the sweep, the off current of a pair with 1 kohm at the cold corner (both directions added, so a width of R x W over 1 kohm), and how much stronger that pair is at ff_hot than at the cold corner.

| L (n, p) | R x W at -40 C | at 125 C | off per um towards 0, towards VDD | on at ff_hot | off current of 1 kohm | cold over ff_hot |
|---|---|---|---|---|---|---|
| 0.13, 0.13 | 183.5 kohm um | 17.1 | 4.44 nA, 9.52 nA | 2.25 kohm um | 2.56 uA | 81 |
| 0.18, 0.18 | 59.4 | 13.6 | 10.9, 4.21 | 2.46 | 0.90 | 24 |
| 0.20, 0.20 | 46.4 | 13.3 | 13.8, 3.56 | 2.55 | 0.80 | 18 |
| 0.25, 0.25 | 33.3 | 13.4 | 20.3, 2.69 | 2.84 | 0.76 | 11.7 |
| 0.30, 0.30 | 28.9 | 14.2 | 25.2, 2.24 | 3.18 | 0.79 | 9.1 |
| 0.35, 0.35 | 27.3 | 15.2 | 28.6, 1.95 | 3.53 | 0.83 | 7.7 |
| 0.50, 0.50 | 27.5 | 18.7 | 33.1, 1.47 | 4.64 | 0.95 | 5.9 |
| 0.13, 0.30 | 91.8 | 22.3 | 4.44, 2.24 | 2.85 | 0.61 | 32 |

With the NMOS and the PMOS at one length, 0.25 um gives the least off current for the resistance the cold corner asks, a third of the least length's, with a gate 5.5 times narrower. Past 0.3 um the cold R x W stops falling and the NMOS off current goes on rising. A gate with the NMOS at 0.13 um and the PMOS at 0.30 um leaks less again, but it is 2.8 times wider than the 0.25 um pair, because the short NMOS adds little to the conduction at the cold corner. The width carries the drain junctions and the overlap onto X, B and the plates, and on the extracted DAC the carry step error followed the width more than the off current (section Carry codes on ihp-sg13g2). The kit file therefore draws the three gates at 0.25 um (`switch mid_gate ln 0.25 lp 0.25`), with the 0.13 um pair kept as `tg` for comparison. The longer gate is stronger only where the cold corner needs it: at tt it reads 8.06 kohm um against 7.93, so the cold corner is now 4.1 times worse than tt. `tests/switch_ron.test` checks the cold figure by settling a 1 pF load through a 10 um gate, which gave 34.2 kohm um, and the off current towards 0 by a discharge run.

With the 60 fF unit the sizing rule gives 4.99 um of each `vcm` device and 2.49 um of each `vin` device per unit, against 27.4 um for both before, and 0.42 um and 0.16 um for the reference switches, which the plate load widens 1.87 times on bit 10 and 3.6 times on the one-unit bits. The `vrefn` switches are then widened 3 times for the hold (section Holding a plate at its reference). The fingers are allowed up to 16 um on this kit, which keeps every NMOS within 20 um of the substrate tie (LU.b).

| switch | weight 1 | weight 32 | weight 32 before |
|---|---|---|---|
| `vin_n`, `vin_p` | 1 x 2.50 um | 5 x 15.96 um | 55 x 15.95 um |
| `vcm_n`, `vcm_p` | 1 x 4.99 um | 10 x 15.96 um | 55 x 15.95 um |
| `vrefp` | 1 x 1.49 um (0.48 um for the MIM alone) | 2 x 12.49 um (1 x 13.37 um) | 4 x 15.57 um |
| `vrefn` | 1 x 1.71 um (0.48 um for the MIM alone and without the hold) | 2 x 14.37 um (1 x 5.13 um) | 2 x 11.94 um |
| top-plate gate at X (64 units) | 7 x 15.20 um | | 37 x 15.80 um |
| top-plate gate at B (33.4 units, factor 0.021) | 2 x 11.34 um | | 9 x 15.61 um |

`benches/junction.tcl` holds the top-plate cell in conversion (both gates off, X and B at vcm) and reads the small-signal capacitance at each node. The figures before are those of the previous sizing (a sampling margin of 1.5, and on ihp-sg13g2 the gates at 0.13 um).

| kit | corner | at B | share of C_LS | at X | before: at B, at X |
|---|---|---|---|---|---|
| sky130A | tt | 3.2 fF | 0.50% | 15.4 fF | 3.7 fF, 15.4 fF |
| ihp-sg13g2 | tt | 36.7 fF | 1.9% | 172 fF | 227 fF, 946 fF |
| ihp-sg13g2 | ss_cold | 37.6 fF | 2.0% | 176 fF | 233 fF, 969 fF |
| ihp-sg13g2 | ss_hot | 38.4 fF | 2.0% | 180 fF | 238 fF, 988 fF |
| ihp-sg13g2 | ff_hot | 36.0 fF | 1.9% | 169 fF | 223 fF, 927 fF |

The generated netlist carries no drain areas, so the model takes one unshared drain per finger. `tests/junction.test` compares the tt figure at B with a calculation from the PSP junction and overlap parameters for the same geometry (40.8 fF, 10.5% above the simulation, within the test's 30% tolerance that still rejects a factor of 2). The sky130A figure holds only the overlap, because the sky130 models take zero drain area when none is given. The extracted DAC, which carries the drawn areas and the wiring, has C_PB/C_LS of 3.65% at tt on ihp-sg13g2, against 14.4% with the gates at 0.13 um, and 3.80% on sky130A (section on the linearity bench).

## Shape of Ca

`alo::dac::ca_shape` draws Ca as a rectangle whose model sides (w + edge and l + edge) have the perimeter-to-area ratio of the unit, so Ca/C does not move with the MIM edge term to first order. At alpha 1.3 and the 3.01 um unit, the exact short side is 1.95 um, under the 2.0 um minimum of sky130A. The short side is then clamped at 2.0 um and the long side is 6.09 um. The shape stays exact up to about alpha 1.24.

Across the edge term of the capacitor corners (0.055 to 0.245 um in `parameters_cap_low.spice` and `parameters_cap_high.spice`), `tests/sizing.test` gives the following change of Ca/C at alpha 1.3.

| Ca drawn as | sides | change of Ca/C | change of Q |
|---|---|---|---|
| clamped rectangle | 2.00 x 6.09 um | -0.14% | -0.04 |
| square | 3.51 x 3.51 um | -1.63% | -0.41 |

Q is taken at 25.2 (alpha 1.308, C_PB/C_LS 2%). The rectangle keeps the capacitor corner out of the frac(Q) window. The third element that `ca_shape` returns is the remaining sensitivity, d(Ca/C)/d(edge) over Ca/C per um, which is -0.0075 for the clamped rectangle at alpha 1.3. The reference design draws Ca at alpha 1.27 (section on choosing Ca below), a 2.00 x 5.95 um rectangle with a sensitivity of -0.0039 per um.

## Linearity bench on the extracted DAC

The `linearity` bench samples mid-scale and returns every bottom plate to `vcm`. One transient then flips each bit in turn from `vrefn` to `vrefp` and returns it to `vcm`, MSB first, and gives every state 15 ns to settle. Each bit returns to `vcm` at the same edge as the next bit steps to `vrefn`, which saves a third of the states and gave the same weights within 0.0001% on both kits. A bit's weight is the change of X across its flip over the flip's swing, so it is in volts at X per volt of a step from `vcm` to `vrefp`. Each flip swings X about `vcm` by the same amount either way, as the converter does about its threshold, so the junctions at X add no error to first order. The same transient then leaves every plate where the 12-decision sequence leaves it for M = 31 at L = 32 and flips the MSB array to M = 32, which gives the mid-scale carry alone. Two short runs sample an input 30 mV from either rail and step bit 4 towards the far rail, for the headroom of B. The bench writes the weights and the two carry codes to `weights.txt`, and its post script runs HBRM on them with the seed of the run and measures the output on a ramp.

The bench also takes each bit's own steps: from `vcm` up to `vrefp`, the change of X from its level with every plate at `vcm` to its level at the end of the bit's `vrefp` state, over `vrefp` - `vcm`, and from `vcm` down to `vrefn` in the same way. X's level with every plate at `vcm` at those times is the line through the two quiet states below, so the steps carry the same drift correction as the flips, and the mean of a bit's two steps is its flip weight (within 3e-11 in `tests/linearity.test`). It writes them to `weights.txt` as `up_10` to `up_0` and `down_10` to `down_0`. The post script's 12-decision loop, and the HBRM that runs on its codes, take a bit's step up for a decision of 1 and its step down for a 0, as the converter does (section Holding a plate at its reference), so the missing codes, DNL, INL and reversals hold any difference of the two. frac(Q) and the carry step error come from the flips. On the schematic DAC at tt the two steps of every bit agree within 0.06% (`tests/linearity.test`). At ff_hot on the extracted sky130A DAC with the LVT PMOS at L 0.35 um in all three gates, bit 10's step up over its step down was 0.99310, and its plate's levels in the same run give (1.972549 V - 0.99 V) / (0.99 V - 0.000772 V) = 0.99325, which `tests/hbrm.test` holds within 0.05%.

C_PB/C_LS and alpha come from the changes of X and B across the flips, each scaled by the measured swing of its bottom plate.

X and B float through the flips, so any leakage onto them adds to every step. The bench reads X and B at the end of a settled state with every plate at `vcm` before the first bit and again after the last, and removes their drift over one state from each step and from the carry step. On sky130A the drift is under 1.4 uV a state at every corner. On ihp-sg13g2 at 125 C it is 88 uV (ss_hot) and 144 uV (ff_hot) at X, about a third of the smallest step, because the junctions of the widened top-plate gate leak into X. Without the correction the ff_hot run on ihp-sg13g2 gave a DNL of 1.93 LSB and a carry step error of 1.87 LSB.

The bench runs at reltol 1e-4. Against 1e-5 it halved the run on ihp-sg13g2 and took 42% off on sky130A (32 s against 56 s of CPU for one tt run, on one core while CI used two others), and moved no weight by more than 0.005 LSB at any corner of either kit. The figures derived from the weights move further, because S_m is quantised and the carry prediction sums six weights: the carry step error moved by up to 0.04 LSB (ihp-sg13g2, ss_hot) and the DNL by up to 0.014 LSB.

The figures below come from the CI run of commit 0188544 on eight cores (`signoff run signoff/alocap_sky130A.toml`, 20 fF unit, alpha 1.277, `parasitics = "rc"`), with the standard-Vt PMOS in the `vcm` and top-plate gates and the `vin` gates' LVT PMOS at L 0.5 um (section Holding a plate at its reference). The missing codes, DNL, INL and reversals come from each bit's own steps up and down.

| corner | margin | C_PB/C_LS | alpha | frac(Q) | S_m | missing codes | DNL | INL | reversals | carry step error | headroom of B |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.2476 | 4.47% | 1.313 | 0.649 | 52.000 | 0 | 0.414 LSB | 1.063 LSB | 0 | 0.110 LSB | 0.451 V |
| ss_hot | 1.2489 | 3.90% | 1.307 | 0.623 | 52.000 | 0 | 0.387 LSB | 1.007 LSB | 0 | 0.117 LSB | 0.405 V |
| ss_cold | 1.2489 | 3.87% | 1.307 | 0.623 | 52.000 | 0 | 0.387 LSB | 0.983 LSB | 0 | 0.079 LSB | 0.349 V |
| ff_hot | 1.2457 | 5.20% | 1.320 | 0.688 | 52.000 | 0 | 0.568 LSB | 1.181 LSB | 0 | 0.159 LSB | 0.503 V |

Over the 30 mismatch samples at tt, no code is missing and the output never steps back. The largest DNL is 0.721 LSB (mean 0.472) and the largest INL 1.341 LSB (mean 1.088). frac(Q) runs from 0.600 to 0.701 and the die's S_m from 51.88 to 52.00. The margin has a mean of 1.2479 and a sigma of 0.0014, so the mean minus 3 sigma is 1.2438, and the carry step error stays between 0.104 and 0.116 LSB.

On the DAC with LVT PMOS devices at L 0.35 um in all three gates (CI run of commit 06e47ad), a trial with the LVT NMOS of the three gates at 0.35 um instead of 0.15 um (`signoff sim` of both benches on a copy) gave a carry step error of 0.108 LSB and a DNL of 0.484 LSB at ff_hot, but slowed the MSB step by 0.6 ns at ss_hot (2.84 ns) and by 0.5 ns at ff_hot, because the longer NMOS is 1.9 times more resistive at ff_hot for 25% less width at the cold corner, and the off current of the pair is the LVT PMOS's, which the NMOS length leaves as it is. The LVT pair on sky130A is only 1.3 times more resistive at its least lengths than at its best ones at the cold corner, so its lengths were kept.

### The DAC on ihp-sg13g2

The same bench on the extracted ihp-sg13g2 DAC (60 fF unit, alpha 1.339, mid-supply gates at 0.25 um, `vrefn` switches widened 3 times) gives the figures below, from the same CI run of commit 0188544 (`signoff run signoff/alocap_ihp-sg13g2.toml`). The second table gives the DAC of the CI run of commit c0610ae, with the gates at 0.13 um and alpha 1.313, for comparison.

| corner | margin | C_PB/C_LS | alpha | frac(Q) | S_m | missing codes | DNL | INL | reversals | carry step error | headroom of B |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.3083 | 3.66% | 1.369 | 0.459 | 49.631 | 0 | 0.358 LSB | 0.615 LSB | 0 | 0.036 LSB | 0.300 V |
| ss_hot | 1.3094 | 3.37% | 1.366 | 0.439 | 49.600 | 0 | 0.358 LSB | 0.591 LSB | 0 | 0.062 LSB | 0.269 V |
| ss_cold | 1.3095 | 3.36% | 1.366 | 0.438 | 49.590 | 0 | 0.358 LSB | 0.574 LSB | 0 | 0.019 LSB | 0.267 V |
| ff_hot | 1.3080 | 4.02% | 1.372 | 0.464 | 49.631 | 0 | 0.428 LSB | 0.669 LSB | 0 | 0.083 LSB | 0.332 V |

| corner, gates at 0.13 um | margin | C_PB/C_LS | frac(Q) | S_m | DNL | INL | carry step error |
|---|---|---|---|---|---|---|---|
| tt | 1.1579 | 14.43% | 0.636 | 56.000 | 0.429 LSB | 0.909 LSB | 0.099 LSB |
| ss_hot | 1.1667 | 13.43% | 0.425 | 55.760 | 0.429 LSB | 0.894 LSB | 0.120 LSB |
| ss_cold | 1.1675 | 13.31% | 0.411 | 55.760 | 0.443 LSB | 0.894 LSB | 0.077 LSB |
| ff_hot | 1.1600 | 15.77% | 0.563 | 56.000 | 0.596 LSB | 1.195 LSB | 0.421 LSB |

Over the 30 mismatch samples at tt, no code is missing and the output never steps back. The largest DNL is 0.679 LSB (mean 0.391) and the largest INL 1.079 LSB (mean 0.776). frac(Q) runs from 0.369 to 0.508. The margin has a mean of 1.3087 and a sigma of 0.0016, so the mean minus 3 sigma is 1.3038. Every row is met on this kit at every corner, the own row `carry_step` among them, with its worst figure 0.083 LSB at ff_hot against 0.25.

The measured alpha is 1.366 to 1.372 against the drawn 1.339, because the wiring of Ca and the route of B add to Ca's share. C_PB/C_LS moves from 3.36% cold to 4.02% at ff_hot, so frac(Q) stays between 0.438 and 0.464 over the corners, where the gates at 0.13 um spread it from 0.41 to 0.64 with their junctions at B.

A run of the bench took 17 s of ngspice and 0.4 s of post script on one core at every corner with the gates at 0.13 um (tt, ss_cold and ff_hot, each alone on one core of the 8-core machine). With the gates at 0.25 um the DAC has 233 transistors instead of 1,004, and a run takes 13 to 15 s in the CI run of commit 06e47ad on eight cores, but 67 s at ss_cold (section Running the bench below gives the same for the `convert` bench). Two runs of the same views before commit, each with its own extraction, converged the operating point of the main transient at ss_cold only by ngspice's transient fallback, which `signoff` notes, and gave the same DNL and a carry step error 0.001 LSB from the CI run's. The transient lets its step size follow the truncation error through the quiet settling, because a 2 ns ceiling gave the same weights within 0.001 LSB as a 200 ps one and saved 30%.

C_PB/C_LS is about twice the 1.5 to 2% that the plan expected. In an extraction of the LSB array alone, its top plate has 13.8 fF to `vss` (2.2% of C_LS), from the fringe of the top plates to the shield and the dummy ring and from the metal4 straps. The top-plate gate at B adds its junctions (37 fF at tt, 1.9%, against 227 fF with the gates at 0.13 um), and the metal4 route from the LSB array to that gate adds the rest. Narrowing the array's straps from 1.0 um to 0.4 um took only 1.4 fF off in a trial extraction, so the straps were left as drawn. C_PB/C_LS is highest at ff_hot, where the kit's low capacitor corner makes the MIM units about 6% smaller while the wiring stays. Ca is set from these extracted figures through frac(Q), in the section on choosing Ca below.

### Coupling of the one-unit MSB bit

The extracted weight of bit 5, the MSB array's one-unit bit, was 1.6% above the mean MSB unit at alpha 1.3. Its bottom-plate net had 1.32 fF of coupling to X against 0.99 fF a unit for bits 10 to 8, because its jog to the switch ran on the highest jog level, 0.5 um below the metal4 route of X, for about 45 um. The jog levels now put the smallest bit lowest, which took the coupling to 1.14 fF. In the sky130A run above (CI run of commit 06e47ad), bits 5, 6 and 7 are 0.66%, 0.22% and 0.13% above the mean unit and bits 10 to 8 within 0.05%. On ihp-sg13g2, where the larger unit makes the jog's coupling a smaller share, bit 5 is 0.12% above the mean unit and the others within 0.05%. The HBRM window straddles a carry of bit 5, so its S_m measures twice bit 5's weight rather than the segment pitch, and the excess that is left (0.18 raw codes) raises S_m by about 0.35 raw codes. A vss shield on metal3 under the route of X would take most of the rest and add a few fF at X, and it is not drawn yet.

### Weights that describe the converter

The own row `carry_step` compares the measured step from M = 31 to M = 32 (both at L = 32) with the step that the eleven weights predict, 2 (w10 - w9 - w8 - w7 - w6 - w5), in output codes of D (one 32nd of two MSB-unit steps). The bound is 0.25 LSB. Three ways of measuring the weights were run on the extracted DAC.

| weights measured as | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| single steps from `vcm` to `vrefp`, 5 ns to settle (the first bench) | 0.30 LSB | | | |
| single steps from `vcm` to `vrefp`, 20 ns to settle | 0.085 LSB | 0.058 LSB | 0.053 LSB | 0.515 LSB |
| flips from `vrefn` to `vrefp`, 15 ns to settle (the bench now) | 0.084 LSB | 0.086 LSB | 0.070 LSB | 0.142 LSB |

The first row was run at tt on the DAC at alpha 1.3 before the jog change, and the second on the same DAC with the jog change, by `signoff sim` at each corner. The bits of weight 2 and 4 settle with a time constant near 0.8 ns at tt, because the per-unit sizing of their reference switches does not cover the fixed load of their routes and minimum-size legs. After 5 ns bit 6 was still 0.36% short, which left its weight 0.1 LSB low. At ss_cold 10 ns of settling left bit 6 short by 0.02 LSB, and 15 ns held every weight within 0.001 LSB of 25 ns.

At ff_hot on the DAC of this table the plates that went to `vrefp` settled 1.15 to 1.68% short of it, held back by the off LVT `vin` and `vcm` gates, while the plates that went to `vrefn` came within 0.1% of it. The shortfall differed from bit to bit (1.15% on the one-unit bits with their minimum-size switches, 1.68% on bits 6 and 7), so the steps to `vrefp` alone mispredicted the carry by 0.36 LSB. The carry swaps every MSB bit between `vrefn` and `vrefp`, so it holds each bit's step up and step down, and the flips, which hold both as well, predict it. A decision moves a plate from `vcm` to one reference only, so the flips do not describe the decisions, and the missing codes, DNL and INL come from each bit's own steps (section Holding a plate at its reference). Note that this leakage depends on the input, because the off `vin` gate connects each plate to `vin`. The `linearity` bench samples mid-scale only. The `convert` bench converts inputs from 0 to full scale at every corner and its codes rise with the input at ff_hot as well (section Conversion bench), but it does not measure this error against the weights.

### Carry codes on ihp-sg13g2

With the mid-supply gates at 0.13 um, the carry step error on ihp-sg13g2 was 0.102 LSB at tt, 0.127 at ss_hot and 0.076 at ss_cold, but 0.421 LSB at ff_hot, over the 0.25 LSB bound (CI run of commit ee76036, 0.416 LSB in that of c0610ae), and the row stood in `signoff/pending`. With the gates at 0.25 um (the fifth attempt) it is 0.029 to 0.075 LSB at every corner and 0.023 to 0.042 LSB over 200 mismatch samples, and the kit is signed off (CI run of commit 06e47ad). The first three attempts were recorded at ff_hot on the extracted DAC at alpha 1.313 and reltol 1e-5, the fourth, with each bit's reference switches sized for its plate load, is the CI run of commit ee76036, and the fifth is the design now.

| attempt | carry step error at ff_hot |
|---|---|
| flips without a drift correction | 1.87 LSB |
| drift of X and B read in the states with every plate at `vcm` and removed from each step (the bench now) | 0.390 LSB |
| drift read separately in the last 5 ns of each MSB bit's `vrefp` state, where X sits 6 to 247 mV above `vcm` | about 0.38 LSB (computed from a probe run's drift figures) |
| reference switches widened by 1 + 2k for each bit's plate load (reltol 1e-4) | 0.421 LSB |
| as the fourth, with the `vin` and `vcm` gates at 0.6 of their width and the reference switches 3 times wider (a variant, `signoff sim` at ff_hot) | 0.253 LSB |
| mid-supply gates at 0.25 um, sampling rule at a margin of 1.2 with 0.4 of the time for the `vin` gates, alpha 1.328 (the design now, CI run of commit 06e47ad) | 0.075 LSB |

The probe of the third attempt showed that the drift does depend on the level of X (88 uV a state at 0.91 V against 144 uV at `vcm`), but the MSB weights' changes cancel in the carry prediction to 4 uV, so a level-dependent correction is not worth a bench change. The remaining 0.19 mV at X (0.39 LSB) is therefore not drift. Two more probes on copies of the ff_hot netlist of the CI run of commit 0e449e9 tell how much the widened top-plate gates add:

| probe at ff_hot | drift of X a state | C_PB/C_LS | carry step error |
|---|---|---|---|
| extracted DAC as drawn | 144 uV | 15.8% | 0.389 LSB |
| 30 of the 37 fingers of each device of the gate at X removed | 32 uV | 15.8% | 0.296 LSB |
| 7 of the 9 fingers of each device of the gate at B removed | 143 uV | 8.8% | 0.388 LSB |

The gate at X accounts for about 0.1 LSB of the error, and the gate at B, which sets 7% of C_PB/C_LS at this corner, for none of it. The stronger reference switches of the fourth attempt did not help (0.421 against 0.394 LSB in the CI run of commit adb96ee), while the narrower `vin` and `vcm` gates of the variant took off 0.17 LSB. Most of the rest therefore follows the width of those gates, which carry most of each plate's load and leak most at 125 C. The variant missed the bound by 0.003 LSB, and it was set aside for the reason given in the section Settling on ihp-sg13g2. Note that the converter decides on charge at X = `vcm`, where the carry codes are taken, so at this corner the carry codes describe the converter better than the flips.

The fifth attempt took the width down instead of sharing it out, through the gate length (section Switches on ihp-sg13g2). Each variant below was drawn on a copy, extracted and run by `signoff sim` of the `linearity` bench at ff_hot, and the later ones also of the `convert` bench at every corner and at ff_hot with the supply at 1.08 V. The first five keep the sampling rule as it was (margin 1.5, a quarter of the time for the `vin` gates), and all the variants keep alpha 1.313. The hold offset is the mean plate offset of the MSB array, weighted by the bits' units, when the input moves from mid-supply to 0 with the plates held at `vcm` and `sample` low, from an operating point at ff_hot on the `convert` run's netlist, which shows the leakage without the transient's tolerance.

| variant (L of n and p in um) | carry step error | DNL | drift of X a state | C_PB/C_LS | acquisition | at 1.08 V | hold offset |
|---|---|---|---|---|---|---|---|
| all gates 0.13, 0.13 (CI run of commit c0610ae) | 0.421 LSB | 0.596 LSB | 144 uV | 15.8% | 0.468 LSB | 0.529 LSB | 307 uV |
| `vin` and top-plate gates 0.13, 0.30 | 0.280 | 0.680 | 79 | 8.7% | | | |
| all gates 0.13, 0.30 | 0.172 | 0.526 | 79 | 8.7% | | | |
| all gates 0.18, 0.30 | 0.122 | 0.387 | 47 | 5.8% | | | |
| `vin` gates 0.13, 0.30, top-plate gates 0.25, 0.25 | 0.231 | 0.372 | 32 | 4.2% | | | |
| all gates 0.25, 0.25 | 0.087 | 0.372 | 32 | 4.3% | 0.389 | 0.514 | |
| all 0.25, 0.25, margin 1.2, 0.4 to the `vin` gates | 0.079 | 0.372 | 32 | 4.0% | 0.198 | 0.255 | 114 uV |
| as above, half of the time to the `vin` gates | 0.079 | 0.498 | 38 | 4.2% | 0.282 | 0.202 | |
| all 0.30, 0.30, margin 1.2, 0.4 to the `vin` gates | 0.072 | 0.372 | 28 | 3.7% | 0.210 | 0.077 | 134 uV |
| all 0.35, 0.35, margin 1.2, 0.4 to the `vin` gates | 0.070 | 0.372 | 26 | 3.6% | 0.237 | 0.321 | 162 uV |
| the design now: 0.25, 0.25, margin 1.2, alpha 1.328 | 0.075 | 0.358 | 32 | 4.0% | 0.182 | 0.255 | 128 uV |

The carry step error follows the width of the gates: the pairs with a short NMOS are two to three times wider than the 0.25 um pair for the same cold resistance and keep half or more of the error, although their off current per ohm is lower. The drift of X follows the gate at X and sets the floor of about 0.07 LSB. From 0.25 to 0.35 um the carry step error moves by less than 0.01 LSB, while the hold offset rises from 114 to 162 uV, because the longer `vcm` gates hold the plates less firmly at ff_hot (their on R x W there rises from 2.84 to 3.53 kohm um), so 0.25 um was kept. The acquisition figures of the `convert` bench scatter by up to 0.2 LSB from one variant to the next at 1.08 V, which the hold offset does not. Rerun at reltol 1e-5, the 0.30 um variant's run at 1.08 V gave 0.294 LSB against its 0.077, and 0.208 LSB with the input held until the decision, so its figure there is mostly the solver's. The design's run at 1.08 V (CI run of commit 06e47ad) gave 0.255, 0.241 and 0.001 LSB in the same three ways, so its figure is the leakage's. With alpha at 1.313 the narrower gate at B left frac(Q) at 0.91, and one of the 30 mismatch samples gave a DNL of 0.968 LSB, so alpha was reset to 1.328 (section Ca on ihp-sg13g2).

## Conversion bench

The `convert` bench converts on the extracted DAC as the converter will: it samples, returns the plates to `vcm`, and takes the 12 decisions with an ideal comparator, which is the bench's control script. The transient pauses at each decision, the script reads X against `vcm` and writes the bit's reference edge into the future of its source, and the run goes on. Three inputs are converted (0, 6/7 and full scale), each in 102 ns (a 20 ns sample, 6 ns a decision and 15 ns for the MSB step). A mid-supply input is sampled for 1 us first and again for 20 ns right after the full-scale conversion, for the acquisition figure. The energy of a conversion is taken from the start of its sample to the start of the next, so it holds the return of the plates and of X and B as well as the switching.

The figures below come from the CI run of commit 0188544 on eight cores (`signoff run` of each configuration, extracted DAC with `parasitics = "rc"`), with the standard-Vt PMOS in the `vcm` and top-plate gates of sky130A, its `vin` gates' LVT PMOS at L 0.5 um and the `vrefn` switches of ihp-sg13g2 widened 3 times (section Holding a plate at its reference). The figures before come from the CI run of commit 06e47ad.

| kit | corner | MSB settling (to `vrefp`, to `vrefn`) | before | acquisition | before | energy a conversion (least to greatest) | before |
|---|---|---|---|---|---|---|---|
| sky130A | tt | 1.56 ns (1.56, 1.45) | 1.61 ns | 0.004 LSB | 0.007 LSB | 1.34 pJ (-0.06 to 2.81) | 1.28 pJ |
| sky130A | ss_hot | 2.26 ns (2.13, 2.26) | 2.26 ns | 0.005 LSB | 0.002 LSB | 1.23 pJ (-0.09 to 2.61) | 1.20 pJ |
| sky130A | ss_cold | 2.58 ns (2.58, 1.20) | 2.08 ns | 0.011 LSB | 0.003 LSB | 1.16 pJ (-0.15 to 2.54) | 1.14 pJ |
| sky130A | ff_hot | 1.35 ns (1.27, 1.35) | 1.34 ns | 0.019 LSB | 0.003 LSB | 2.35 pJ (0.48 to 4.07) | 3.86 pJ |
| ihp-sg13g2 | tt | 2.05 ns (2.05, 1.24) | 2.05 ns | 0.004 LSB | 0.003 LSB | 1.69 pJ (-0.05 to 3.49) | 1.66 pJ |
| ihp-sg13g2 | ss_hot | 2.79 ns (2.79, 1.45) | 2.80 ns | 0.022 LSB | 0.032 LSB | 1.46 pJ (-0.09 to 3.08) | 1.44 pJ |
| ihp-sg13g2 | ss_cold | 2.64 ns (2.64, 1.19) | 2.65 ns | 0.002 LSB | 0.004 LSB | 1.42 pJ (-0.13 to 3.05) | 1.40 pJ |
| ihp-sg13g2 | ff_hot | 1.71 ns (1.71, 1.16) | 1.71 ns | 0.185 LSB | 0.182 LSB | 2.39 pJ (0.26 to 4.90) | 2.32 pJ |
| ihp-sg13g2 | ff_hot at 1.08 V | 1.91 ns (1.91, 1.22) | 1.92 ns | 0.243 LSB | 0.255 LSB | 1.64 pJ (0.24 to 3.33) | 1.57 pJ |

The MSB settles within 5 ns at every corner of both kits, the slowest being the step to `vrefp` at ss_hot on ihp-sg13g2 (2.79 ns). On sky130A the step to `vrefp` at ss_cold is 0.50 ns slower than before (2.58 against 2.08 ns). The held plates' `vcm` gates take part of the step's kick, and their figure at `vcm` (37.4 kohm um cold) rises steeply above `vcm` (48.1 kohm um at 0.82 V), which the LVT pair's did not; the step stays within 1% of the hand figure (section Settling against the hand figure). The energy at ff_hot on sky130A is 61% of what it was, because the off gates leak less from `vrefp` into `vcm` through every conversion. On ihp-sg13g2 the steps to `vrefn` are 0.5 to 0.6 ns faster with the wider `vrefn` switches, and every other figure moved by less than 0.02 ns, 0.01 LSB and 0.07 pJ. The acquisition row (0.5 LSB) is met with 0.31 LSB to spare at ff_hot on ihp-sg13g2 and the own row `crossing_acquire_ff_low` with 0.26 LSB at 1.08 V. On sky130A the same crossing (`signoff sim signoff/alocap_sky130A.toml convert --corner ff_hot --at vdd=1.62`, on the tree of commit 06e47ad) gives 0.004 LSB and an MSB settling of 1.52 ns, so it is recorded here and not kept as a row.

The extracted netlists are not the same from one CI run to the next, although the views are: the three runs of commits ee76036, ce4856d and 24d8397 gave ihp-sg13g2 netlists with 2,909, 2,916 and 2,909 capacitors, and one of the sky130A netlists also differed. Across those runs the ihp-sg13g2 figures moved by up to 0.03 ns in MSB settling, 0.047 LSB in acquisition at tt and 0.013 LSB at ff_hot, 0.16 pJ in energy, 0.028 LSB in DNL at ff_hot and 0.001 LSB in the carry step error, and the sky130A figures by at most 0.001. The least energy is that of the conversion of 0 V, whose plates return charge into `vcm`, which counts against it. The energy at ff_hot is 1.8 times that at tt on sky130A and 1.4 times on ihp-sg13g2. At 125 C the off gates leak from `vrefp` into `vcm` and `vrefn` through every conversion (section Holding a plate at its reference).

### Settling against the hand figure

The sizing gives the switches of every bit the same R C per unit of MIM, so the MSB step is one pole. The stepped plate charges through its reference switch while X drives the other plates, which their `vcm` gates hold, so tau = tau_ref (1/2 + k) + tau_vcm / 2, and X is within 0.5 LSB after tau ln 1024. tau_ref and tau_vcm are the kit's R x W at the corner's temperature over bit 10's drawn width per unit, times the unit. k is bit 10's own load over its MIM at the corner, from `check/plate_load.py` on the same CI run's netlist. `tclsh benches/convert_hand.tcl KIT UNIT ALPHA CPB_RATIO SUPPLY K` prints the figures.

| kit | corner | k (bit 10) | hand, k = 0 | hand, with k | bench | before: k, hand with k, bench |
|---|---|---|---|---|---|---|
| sky130A | ss_cold | 0.36 | 2.10 ns | 2.61 ns | 2.58 ns | 0.30, 2.60 ns, 2.08 ns |
| sky130A | ss_hot | 0.36 | 1.08 ns | 1.60 ns | 2.26 ns | 0.30, 1.89 ns, 2.26 ns |
| ihp-sg13g2 | ss_cold | 0.33 | 2.03 ns | 2.45 ns | 2.64 ns | 0.32, 2.46 ns, 2.65 ns |
| ihp-sg13g2 | ss_hot | 0.33 | 1.30 ns | 1.79 ns | 2.79 ns | 0.32, 1.80 ns, 2.80 ns |

The figures now are from the CI run of commit 0188544 and those before from that of 06e47ad. The hand figure with the plate load is within 1% of the bench at ss_cold on sky130A and 8% on ihp-sg13g2. It takes the held plates' `vcm` gates at their figure at `vcm`, which on sky130A is now the `vcm` gate's (37.4 kohm um); before, it took the LVT pair's worst from 0 to VDD (28.1 kohm um, against 22.2 kohm um at `vcm`) and was 20% slower than the bench. At ss_hot on sky130A the bench is 41% slower than the hand figure, which takes the `vcm` gate at 10.0 kohm um, a third of its cold figure, while the bench at ss_hot is 0.3 ns faster than at ss_cold. At ss_hot on ihp-sg13g2 the bench is 1.6 times slower. Before the gates were drawn at 0.25 um, the same run on a netlist extracted with capacitance only gave 1.96 ns against 3.44 ns (`signoff sim` of the `convert` bench at ss_hot, `parasitics = "c"`), so 1.5 ns of the step was the wiring resistance of the reference rails and of the plates' routes, which the 45 ohm of bit 10's `vrefp` switch at 125 C met in series with the 4 pF of plate load and MIM that it charged. The plate now carries a third of that load, and the wiring's share was not measured again. The metal is at its high resistance corner and 125 C there.

### Settling on ihp-sg13g2

With the gates at 0.13 um each bottom plate of ihp-sg13g2 carried 1.7 to 2.7 times its MIM at tt (CI run of commit ee76036). On bit 10 that was 1307 fF of wiring and 1994 fF of junction and overlap against 1943 fF of MIM, and most of both came from the `vin` and `vcm` gates, widened to 27.4 um a device and unit for ss, 1.08 V and -40 C: their junctions and overlap, and the coupling between their drain and source fingers (485 fF to `vin` and as much to `vcm` on bit 10). With the reference switches sized for the MIM alone the step took 5.60 to 9.60 ns, and they were widened by 1 + 2k (section Plate load), then 4.7 times on bit 10. With the gates at 0.25 um and the `vin` gates halved, bit 10 carries 384 fF of wiring and 288 fF of junction and overlap (CI run of commit 06e47ad), and its reference switches are 1.84 times the width for the MIM alone.

| bit | weight | k sized, sky130A | k extracted before, now | k sized, ihp-sg13g2 | k extracted before, now |
|---|---|---|---|---|---|
| 10 | 32 | 0.411 | 0.380, 0.343 | 0.419 | 1.699, 0.346 |
| 9 | 16 | 0.447 | 0.491, 0.459 | 0.445 | 1.827, 0.492 |
| 8 | 8 | 0.519 | 0.620, 0.572 | 0.499 | 1.931, 0.569 |
| 7 | 4 | 0.664 | 0.805, 0.761 | 0.606 | 2.267, 0.757 |
| 6 | 2 | 0.954 | 1.122, 1.033 | 0.821 | 2.550, 0.966 |
| 5 | 1 | 1.545 | 1.433, 1.325 | 1.250 | 2.729, 1.089 |
| 4 | 16 | 0.447 | 0.399, 0.367 | 0.445 | 1.704, 0.374 |
| 3 | 8 | 0.519 | 0.559, 0.515 | 0.499 | 1.870, 0.536 |
| 2 | 4 | 0.664 | 0.752, 0.723 | 0.606 | 2.164, 0.729 |
| 1 | 2 | 0.954 | 0.989, 0.925 | 0.821 | 2.236, 0.806 |
| 0 | 1 | 1.545 | 1.365, 1.290 | 1.250 | 2.585, 1.110 |

The extracted figures are at tt, before from the CI run of commit ee76036 and now from that of 06e47ad. The sized k is the fit's, taken over the nominal unit.

Two other sizings were run first on copies of the ihp-sg13g2 DAC, with the eight-input bench (`signoff sim` of each corner):

| sizing | MSB settling tt, ss_hot, ss_cold, ff_hot | acquisition at ff_hot | energy at tt |
|---|---|---|---|
| reference switches 4.2 times wider on every bit (k = 1.6), gates as drawn | 2.65, 3.60, 3.02, 2.56 ns | 0.474 LSB | 5.10 pJ |
| `vin` and `vcm` gates at 0.6 of their width, reference switches 3 times wider | 2.52, 3.48, 2.80, 2.43 ns | 0.240 LSB | 3.78 pJ |

The narrower gates gave every figure better, because they carry most of the plate load, and at ff_hot they leak less onto the plates (section Acquisition at ff_hot on ihp-sg13g2). The `linearity` bench at ff_hot gave a carry step error of 0.253 LSB with them (section Carry codes on ihp-sg13g2). They were not kept then, because they take the `vin` gate's time constant at the cold corner from 0.40 to 0.67 ns, so that its sum with the top-plate gate's 1.20 ns is 1.87 ns and the first sizing rule's margin of 1.5 on the 20 ns sample falls to 1.29. The measured acquisition with the narrower gates was 0.007 LSB at ss_cold, and the rule was restated at a margin of 1.2 with 0.4 of the time for the `vin` gates (section Sizing rule), which halves the `vin` gates and leaves the gate at X as it was. The `vcm` gates keep their share of the step.

### Acquisition at ff_hot on ihp-sg13g2

With the mid-supply gates at 0.13 um, the acquisition figure was 0.458 LSB at ff_hot against the 0.5 LSB row, and under 0.08 LSB at every other corner of both kits. A probe on a copy of the ff_hot run folder of the CI run of commit ee76036, with X, B, `bp[10]`, `bp[5]`, `bp[4]`, `bp[0]`, `vin` and `sample` saved, traced it. At the end of the 1 us sample and of the 20 ns sample, X, B and the four plates agree within 1 uV, so both inputs are acquired. The difference arises after the sample, in the long-sampled conversion that is the reference. There the input moves on to the next conversion's 0 V while the plates sit at `vcm`, and the off `vin` gates, with 0.66 V across them at 125 C, leak enough to hold the plates 0.33 mV below `vcm` through their `vcm` gates. At decision 1 that leaves X 0.224 mV (0.458 LSB) apart from the short sample, whose input stays at mid-supply. The same run with the input held until the reference's decision gave 0.006 LSB. This is a real error of the converter at 125 C, because the input moves while a conversion is on: the off `vin` gates' leakage offsets the held plates by up to half an LSB for a full-scale move. The bench is kept as it is, so the `acquire` row goes on bounding it.

An operating point of the extracted netlist at ff_hot with the plates held at `vcm`, `sample` low and the input at 0 shows where the offset sits (`op` on a copy of the run folder, against the same with the input at mid-supply). The input then draws 17.7 uA, and the plates sit 131 to 398 uV below `vcm` (307 uV weighted by the bits' units), while the `vcm` rail inside the cell already sits 130 to 200 uV below the source. So about half of the offset is the drop of the extracted `vcm` rail and the rest that of the plates' own `vcm` gates and wiring. Both follow the off current of the `vin` gates, which on this kit is the NMOS's towards 0 (20.3 nA per um at 0.25 um against 4.4 at 0.13 um, section Switches on ihp-sg13g2), times their width.

With the gates at 0.25 um and the `vin` gates halved by the restated sampling rule, the `vin` gates of bit 10 are 80 um of each device against 877 um, and their off current onto the plates, 4.6 times higher per um, is about 0.4 times what it was. The same operating point on the ff_hot netlist of the CI run of commit 06e47ad gives a weighted offset of 128 uV (114 uV on the trial DAC at alpha 1.313), and the acquisition is 0.182 LSB at ff_hot and 0.255 LSB at 1.08 V (CI run of commit 06e47ad). The trace was repeated on copies of that run's folders at ff_hot and ss_cold, at the bench's reltol of 1e-4 and at 1e-5, and with the input held at mid-supply until the reference's first decision:

| corner | as the bench runs | reltol 1e-5 | input held, reltol 1e-4 and 1e-5 |
|---|---|---|---|
| ff_hot | 0.183 LSB | 0.183 LSB | 0.002 LSB, 0.001 LSB |
| ff_hot, 1.08 V | 0.255 LSB | 0.241 LSB | 0.001 LSB |
| ss_cold | 0.0002 LSB | 0.029 LSB | 0.002 LSB, 0.028 LSB |

At ff_hot the error is the leakage alone and does not move with the tolerance. At the low supply the LSB is 18% smaller while the off current is lower, and the error there is 40% larger than at 1.32 V. At ss_cold the error is the sample's settling, which the bench's tolerance hides (section Sizing rule), and the tighter runs put it at 0.028 LSB with or without the input move. The own row `crossing_acquire_ff_low` now runs the `convert` bench at ff_hot with `vdd = 1.08`, because the same crossing gave 0.529 LSB in a run of commit c0610ae.

### Energy against the Vcm-based switching formula

The hand figure runs the same five inputs through the Vcm-based sequence on an ideal network: the units, Ca from the measured alpha, C_PB from the measured C_PB/C_LS and, where given, a capacitance from each plate to ground of k times its MIM. At each step the floating X and B keep their charge, and a source delivers its voltage times the charge that flows through it, so `vrefn` at 0 V delivers nothing and charge pushed back into `vcm` counts against it. The three conversions' mean is compared with the bench at tt, with k the plates' load over their MIM taken together (`check/plate_load.py`, CI run of commit 0188544). The figures before are from the CI run of commit 06e47ad.

| kit | k | formula, k = 0 | formula, with k | bench at tt | before: k, with k, bench |
|---|---|---|---|---|---|
| sky130A (alpha 1.313, C_PB/C_LS 4.47%) | 0.55 | 0.51 pJ | 1.35 pJ | 1.34 pJ | 0.48, 1.25 pJ, 1.28 pJ |
| ihp-sg13g2 (alpha 1.369, C_PB/C_LS 3.66%) | 0.49 | 0.68 pJ | 1.69 pJ | 1.69 pJ | 0.48, 1.66 pJ, 1.66 pJ |

The formula over the MIM alone is a factor of 2.6 (sky130A) and 2.5 (ihp-sg13g2) below the bench, because the bottom plates' own capacitance is charged from the references on every step, where the factor was 6.3 on ihp-sg13g2 with the gates at 0.13 um. With that load the formula comes within 1.1% of the bench on both kits. The codes of the hand sequence are within 9 of the bench's for every input on ihp-sg13g2. On sky130A the bench's codes are 19 to 20 above the hand sequence's for every input (51, 3507 and 4083 against 31, 3488 and 4064), an offset of X of about 8 mV below `vcm` (the raw code's step at X is the MSB step of 0.417 V over 1024). It is the charge that the gate at X puts on X as `sample` falls: its LVT NMOS (10 x 3.99 um at L 0.15 um) holds about 0.45 V of overdrive at `vcm`, while its standard-Vt PMOS is near its threshold there and holds little charge to offset it, so half of the NMOS channel's 22 fC or so, on the 1.35 pF at X, moves X down by about 8 mV. With the LVT PMOS at L 0.35 um the two channels' charges cancelled, and the codes were within 1 of the hand sequence's. The offset is the same for every input and leaves the weights, HBRM and the rows as they are. The stretch rows (0.5 pJ on sky130A, 0.25 pJ on ihp-sg13g2) are missed, and the bottom plates' load is where the energy goes.

### Conversions across the range

The `linearity` bench gives the weights with the input placed on X directly, so its figures leave out the transfer from `vin` to X through the `vin` and top-plate gates. `benches/carry_sweep.tcl` converted the whole input range in closed loop, in steps of 40 mV, on the tt `convert` runs of the CI run of commit efbee6f. The inputs ran from -880 to 880 mV about `vdd`/2 on sky130A (45 inputs, `-stored 26624`) and from -580 to 580 mV on ihp-sg13g2 (30 inputs, `-stored 25411`), each range as four runs of `-step 40` side by side on one core each. For each input the same run's `linearity` weights also give a code through `alo::cal::sar_vcm`, with the steps up and down, and `alo::cal::output`, with the input on X at the MSB array's share (the mean of bits 10 to 5's steps per `vdd`/2). The difference of the two codes is the transfer.

| kit | code at `vdd`/2 | gain over the range | from the line through the end codes | closed loop less the weights' loop |
|---|---|---|---|---|
| sky130A | 1036 | 0.9843 | -0.95 to 0.98 LSB | 11 to 13 LSB |
| ihp-sg13g2 | 1028 to 1029 (between the inputs at -20 and 20 mV) | 0.9850 | -1.17 to 0.72 LSB | 4 to 7 LSB |

The gain is the hand figure 63/64 = 0.9844, because the input is sampled on the MSB array's 63 units while D spans 64 segments of 32 codes. The offset on sky130A, 12 output codes, is the 19 to 20 raw codes of the gate at X (section Energy against the Vcm-based switching formula) at 32 codes a segment of 52 raw codes. On ihp-sg13g2 the difference rises by about 2 codes across the range, a gain 0.1% above the weights' loop. The difference is 12 codes within 1 at every input on sky130A and within 1.1 codes of its best straight line on ihp-sg13g2, which is the rounding of the two codes, so the transfer adds no bow that a sweep of this step resolves. The sweep is 45 LSB (sky130A) and 68 LSB (ihp-sg13g2) coarse and does not give DNL. The `linearity` bench of the same CI run gives an INL of 1.063 LSB (sky130A) and 0.611 LSB (ihp-sg13g2) at tt. Each sweep took under 3 minutes.

### Running the bench

A run takes 54 to 63 s of ngspice on sky130A and 79 to 98 s on ihp-sg13g2 in the CI run of commit ce4856d on two cores (from the deck's start to its waveform file), and 91 to 108 s on ihp-sg13g2 in that of commit ee76036 on eight cores, where more runs share the machine. The bench of eight conversions took 237 s on the new ihp-sg13g2 DAC at ss_hot, alone on one core, and gave the same MSB settling (3.461 ns) and acquisition (0.0487 LSB) as the three conversions there. In the eight-input runs of the variant with narrower gates, the slowest step up came at 5/7 to full scale and the slowest step down at 0 at every corner, and the three inputs kept reach the slowest of the eight within 0.006 ns. Of the run at ss_hot, 80 of the 114 s of analysis go to loading the 1,004 PSP transistors, for 9,340 Newton iterations over 2,867 time points (`rusage` in ngspice), and 27 s to factoring the matrix. On two cores the bench met its 90 s budget on ihp-sg13g2 at tt, ss_hot and ff_hot (79 to 81 s) and missed it at ss_cold (98 s), and on eight cores it missed it at every corner, by up to 20%. With the gates at 0.25 um the DAC holds 233 PSP transistors, and in the CI run of commit 06e47ad on eight cores a run takes 21 to 23 s on ihp-sg13g2 at tt, ss_hot, ff_hot and ff_hot at 1.08 V, against 36 to 46 s on sky130A. The run at ss_cold took 320 s, with 5,753 time points against about 2,400 at the other corners: through the 1 us sample the step stayed near 0.3 ns while the reference currents wandered by 0.1 pA about zero, at the bench's abstol of 1e-15 A. Two earlier runs of the same views at ss_cold, each on its own extraction, took 42 s and 2,374 to 2,436 points, so the slow run follows the extraction, and it is the one run of the bench over its budget. In the 2-core CI run of commit 8fe7955 on another machine the same run had not finished after the 30 minutes that `signoff` allows a bench, and sign-off of ihp-sg13g2 failed on `settle` and `acquire`. The deck of that corner from the 8-core CI run of the same commit, run alone with `rusage`, took 323 s: 121,724 Newton iterations over 6,506 time points, about 19 a point against 3.4 at tt. With abstol at the default 1e-12 A it took 25 s, 8,847 iterations over 2,684 points, and vntol at 1e-7 or abstol at 1e-13 saved at most 13%. The bench now runs at abstol 1e-12 A. The same decks with that one change, run at every corner of both kits and at ff_hot with 1.08 V on ihp-sg13g2, gave the same `msb_settle_ns` and `energy_pj` to the printed digit, and the same `acquire_lsb` but at ihp-sg13g2 ss_cold, where it went from 0.0187 to 0.0007 LSB; runs with other tolerances gave 0.0007 to 0.0187 LSB there, so the figure is at the solver's resolution at that corner. The row "abstol 1e-12, or vntol 1e-6" below was tried at ss_hot, where the run was not slow. The ways tried to take more off either saved nothing or moved the settling figure by more than the 0.05 ns the plan allows. Four conversions, the edges, trtol and Gear were tried at tt on the variant with narrower gates (section Settling on ihp-sg13g2), and the rest at ss_hot on the DAC as drawn:

| change | time | MSB settling against the bench |
|---|---|---|
| four conversions instead of three | 92 s | |
| reltol 2e-4 | 88 to 98 s | 0.017 to 0.051 ns faster |
| reltol 3e-4 | 65 s | 0.036 ns faster, acquisition 0.038 LSB lower |
| reltol 1e-3 | 46 s | 0.16 ns faster |
| abstol 1e-12, or vntol 1e-6 | no change | |
| step ceiling 20 ns | 6% fewer points, no change in time | same |
| edges of 200 ps | 1% more points | |
| trtol 20, or Gear integration | 23% fewer points, or more | 0.06 ns, or 0.16 ns faster |

The extracted DAC needs KLU, and three ways of building the comparator were tried before the control script took it over:

| comparator and sequencer | result on the extracted DAC |
|---|---|
| behavioural sources with a held decision per bit (`B` elements) | the operating point failed with KLU (gmin and source stepping failed), and the same deck converged without KLU, which is more than ten times slower here |
| voltage-controlled switches holding each decision on a capacitor | ran, with 9,672 time points for eleven conversions on sky130A, most of them at the switch events |
| the control script pausing at each decision (the bench now) | about 4,500 time points for eight conversions on sky130A |

A pause asked for at the decision's exact time was once passed over when the step ceiling was 20 ns, and the run went on to its end. The bench now asks for each pause half an edge early, where the plate's edge at the decision holds the step, deletes the condition once met, and counts a pause that came after its decision. The post script refuses a run with a late pause or with codes that do not rise with the input, and it takes the number of conversions from the schedule.

## Weight cross-check

`check/dac_weights.py` rebuilds the weights from the extracted netlist at each corner and compares them with the `linearity` bench of the same CI run. The largest deviations on the netlists and runs of the CI run of commit 0188544 are below, with those of the CI run of commit 06e47ad (LVT PMOS at L 0.35 um in all three gates on sky130A, `vrefn` switches as the settling rule sizes them on ihp-sg13g2) in the second line of each kit. The bounds are 2% on each weight, on the margin and on alpha, and 0.002 on C_PB/C_LS.

| kit | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| sky130A | 0.013% (weight_10) | 0.018% (weight_10) | 0.037% (weight_3) | 0.103% (weight_10) |
| sky130A, before | 0.042% (weight_1) | 0.045% (weight_3) | 0.019% (weight_1) | 0.427% (weight_10) |
| ihp-sg13g2 | 0.016% (weight_0) | 0.050% (weight_0) | 0.165% (weight_0) | 0.096% (margin) |
| ihp-sg13g2, before | 0.076% (weight_0) | 0.052% (weight_1) | 0.080% (weight_0) | 0.121% (weight_0) |

C_PB/C_LS agrees within 0.00004 on both kits at every corner. The ff_hot deviation on sky130A follows how far the plates at `vrefp` stop short of it: 0.876% (CI run of commit f68cba0), 0.427% with the narrower `vin` gates, and 0.103% with the standard-Vt PMOS of the `vcm` and top-plate gates and the `vin` gates' LVT PMOS at L 0.5 um.

On ihp-sg13g2 the switches on X and B added 8% of C_LS at B with the gates at 0.13 um, and add 1.3% with them at 0.25 um (25.1 fF of switches and 73.1 fF of wiring on 2001 fF of MIM at tt), which the check takes from the kit's PSP and JUNCAP2 cards for the drawn devices. At ff_hot both kits' benches read differently from the capacitor network, because leakage through the off switches acts within a 15 ns state: on sky130A the plates stop short of `vrefp` (less so now), and on ihp-sg13g2 the bench's LSB steps came out about 1% above the network's with the wide gates, a difference that fell to 0.12% with the narrow ones. The check's tests show that two swapped bits, a unit at half area and one weight doubled each fail.

## Monte Carlo of the linearity bench

### The DAC now

`make mc N=200` and `make mc N=200 KIT=ihp-sg13g2` ran at commit 0188544, with the standard-Vt PMOS in the `vcm` and top-plate gates of sky130A, its `vin` gates' LVT PMOS at L 0.5 um and alpha 1.277, and the `vrefn` switches of ihp-sg13g2 widened 3 times, and with the missing codes, DNL and INL from each bit's own steps up and down. They took 20 minutes (sky130A, beside two closed-loop sweeps) and 7 minutes on eight cores. Every row holds in all 200 dies on both kits.

| figure | row and limit | sky130A mean | sigma | worst | yield | ihp-sg13g2 mean | sigma | worst | yield |
|---|---|---|---|---|---|---|---|---|---|
| margin | ratio_margin, at least 1.05 | 1.2477 | 0.0014 | 1.2445 | 200/200 | 1.3082 | 0.0017 | 1.3039 | 200/200 |
| margin, mean - 3 sigma | ratio_margin_mc, at least 1.05 | | | 1.2435 | met | | | 1.3030 | met |
| missing_codes | missing_codes(_mc), at most 0 | 0 | 0 | 0 | 200/200 | 0 | 0 | 0 | 200/200 |
| dnl_max | dnl(_mc), at most 0.9 LSB | 0.483 | 0.094 | 0.819 | 200/200 | 0.377 | 0.048 | 0.651 | 200/200 |
| inl_max | inl(_mc), at most 2 LSB | 1.099 | 0.123 | 1.488 | 200/200 | 0.791 | 0.128 | 1.151 | 200/200 |
| reversals | monotonic(_mc), at most 0 | 0 | 0 | 0 | 200/200 | 0 | 0 | 0 | 200/200 |
| carry_step_lsb | carry_step, at most 0.25 LSB | 0.111 | 0.0033 | 0.119 | 200/200 | 0.034 | 0.0033 | 0.044 | 200/200 |
| bridge_headroom_v | bridge_rails, at least 0 V | 0.4505 | 0.0001 | 0.4502 | 200/200 | 0.2997 | 0.0001 | 0.2995 | 200/200 |

| figure without a row | sky130A mean | sigma | least to greatest | ihp-sg13g2 mean | sigma | least to greatest |
|---|---|---|---|---|---|---|
| cpb_ratio | 0.04473 | 0.00005 | 0.04461 to 0.04486 | 0.03659 | 0.00005 | 0.03643 to 0.03673 |
| alpha | 1.3135 | 0.0016 | 1.3097 to 1.3171 | 1.3686 | 0.0019 | 1.3637 to 1.3742 |
| s_m | 51.992 | 0.030 | 51.85 to 52.00 | 49.77 | 0.19 | 49.08 to 50.00 |
| frac_q | 0.648 | 0.029 | 0.583 to 0.714 | 0.460 | 0.033 | 0.370 to 0.542 |
| carry_lsb | 31.40 | 0.36 | 30.41 to 32.36 | 32.13 | 0.40 | 30.89 to 33.04 |

The summaries are `build/mc/KIT/seed0/summary.md`, which are not committed. The subsections below are runs of earlier DACs, each named by its commit.

### Earlier DACs

`make mc N=200` runs the `linearity` bench at tt with 200 mismatch samples. Both runs started at commit ee76036, with each bit's reference switches sized for its plate load (the sky130A run with this study's changes uncommitted, which touch no generator or bench). The tables give each row's figure over the 200 samples, and yield is the share of samples that meet the row. The ihp-sg13g2 DAC of the design now, with its mid-supply gates at 0.25 um, has its own run in the subsection after these tables.

| figure | row and limit | sky130A mean | sigma | worst | yield | ihp-sg13g2 mean | sigma | worst | yield |
|---|---|---|---|---|---|---|---|---|---|
| margin | ratio_margin, at least 1.05 | 1.2476 | 0.0014 | 1.2437 | 200/200 | 1.1579 | 0.0016 | 1.1537 | 200/200 |
| margin, mean - 3 sigma | ratio_margin_mc, at least 1.05 | | | 1.2432 | met | | | 1.1531 | met |
| missing_codes | missing_codes(_mc), at most 0 | 0 | 0 | 0 | 200/200 | 0.01 | 0.14 | 2 | 199/200 |
| dnl_max | dnl(_mc), at most 0.9 LSB | 0.471 | 0.090 | 0.777 | 200/200 | 0.492 | 0.099 | 1.000 | 199/200 |
| inl_max | inl(_mc), at most 2 LSB | 1.085 | 0.131 | 1.408 | 200/200 | 0.928 | 0.173 | 1.452 | 200/200 |
| reversals | monotonic(_mc), at most 0 | 0 | 0 | 0 | 200/200 | 0 | 0 | 0 | 200/200 |
| carry_step_lsb | carry_step, at most 0.25 LSB | 0.078 | 0.0039 | 0.090 | 200/200 | 0.101 | 0.0019 | 0.107 | 200/200 |
| bridge_headroom_v | bridge_rails, at least 0 V | 0.4517 | 0.0002 | 0.4513 | 200/200 | 0.3309 | 0.0001 | 0.3307 | 200/200 |

| figure without a row | sky130A mean | sigma | least to greatest | ihp-sg13g2 mean | sigma | least to greatest |
|---|---|---|---|---|---|---|
| cpb_ratio | 0.03916 | 0.00005 | 0.03904 to 0.03930 | 0.14430 | 0.00007 | 0.14410 to 0.14448 |
| alpha | 1.3063 | 0.0016 | 1.3011 to 1.3100 | 1.3315 | 0.0019 | 1.3263 to 1.3366 |
| s_m | 51.989 | 0.034 | 51.869 to 52.000 | 55.948 | 0.080 | 55.609 to 56.000 |
| frac_q | 0.650 | 0.030 | 0.576 to 0.729 | 0.635 | 0.038 | 0.540 to 0.737 |
| carry_lsb | 31.47 | 0.35 | 30.47 to 32.48 | 31.54 | 0.41 | 30.24 to 32.67 |

Every row holds in all 200 samples on sky130A, with the worst DNL 0.777 LSB (sample 83). On ihp-sg13g2 one die fails two rows: sample 65 has 2 missing codes and a DNL of 1.000 LSB. Its carry from M = 31 to M = 32 is 30.24 codes of D, 3.1 sigma below the mean, because its bit 10 is 0.07% below the mean and bit 9 0.10% above, and HBRM's segment width does not correct the carry of one MSB bit against the others. The next dies by their carry (30.53 and 30.58 codes) have DNLs of 0.833 and 0.847 LSB without a missing code, so the missing codes start near 30.4 codes, 2.8 sigma below the mean, and the yield of those rows is about 99.7% on this kit. The 30 samples that sign-off runs meet every row on both kits. The wider reference switches add fingers to the netlist, and under the same seeds the samples are then other dies: sample 65 of the DAC before the change (commit adb96ee, `signoff sim` of 65 samples) had a carry of 31.55 codes and a DNL of 0.429 LSB, and the earlier run of 200 samples at commit e67e81f met every row, with a worst DNL of 0.833 LSB. The segment-wise calibrator, which corrects each MSB segment and is still to be compared with HBRM (`signoff/pending`), is where such a die would be caught. The full tables with every weight are the `summary.md` that each run writes (now `build/mc/KIT/seedS/summary.md`), which is not committed. The sky130A run took 25 minutes and the ihp-sg13g2 run 24 minutes on eight cores, each partly beside other runs.

### ihp-sg13g2 with the mid-supply gates at 0.25 um

`make mc N=200 KIT=ihp-sg13g2` was run again at commit 06e47ad, the design with the gates at 0.25 um, the restated sampling rule and alpha 1.328. It took 6.5 minutes on eight cores with nothing else running, against 24 minutes for the DAC with the gates at 0.13 um, and the summary in `build/mc/ihp-sg13g2/summary.md` names that commit.

| figure | row and limit | mean | sigma | worst | yield | before: mean, worst, yield |
|---|---|---|---|---|---|---|
| margin | ratio_margin, at least 1.05 | 1.2983 | 0.0014 | 1.2942 | 200/200 | 1.1579, 1.1537, 200/200 |
| margin, mean - 3 sigma | ratio_margin_mc, at least 1.05 | | | 1.2940 | met | 1.1531, met |
| missing_codes | missing_codes(_mc), at most 0 | 0 | 0 | 0 | 200/200 | 0.01, 2, 199/200 |
| dnl_max | dnl(_mc), at most 0.9 LSB | 0.402 | 0.130 | 1.121 | 196/200 | 0.492, 1.000, 199/200 |
| inl_max | inl(_mc), at most 2 LSB | 0.758 | 0.137 | 1.162 | 200/200 | 0.928, 1.452, 200/200 |
| reversals | monotonic(_mc), at most 0 | 0 | 0 | 0 | 200/200 | 0, 0, 200/200 |
| carry_step_lsb | carry_step, at most 0.25 LSB | 0.032 | 0.0044 | 0.042 | 200/200 | 0.101, 0.107, 200/200 |
| bridge_headroom_v | bridge_rails, at least 0 V | 0.2998 | 0.0001 | 0.2995 | 200/200 | 0.3309, 0.3307, 200/200 |

| figure without a row | mean | sigma | least to greatest |
|---|---|---|---|
| cpb_ratio | 0.03653 | 0.00005 | 0.03639 to 0.03668 |
| alpha | 1.3577 | 0.0015 | 1.3536 to 1.3614 |
| s_m | 49.974 | 0.054 | 49.721 to 50.000 |
| frac_q | 0.647 | 0.027 | 0.583 to 0.725 |
| carry_lsb | 32.14 | 0.42 | 31.20 to 33.27 |

No die has a missing code now, and the carry step error holds in every die with 0.21 LSB to spare. Four dies exceed the DNL row: samples 50 (1.121 LSB), 99 (1.093), 175 (0.982) and 46 (0.954). Each has a long carry from M = 31 to M = 32, 33.17 to 33.27 codes of D, 2.5 to 2.7 sigma above the mean, so the code at that carry is 1.0 to 1.1 codes too wide. The next dies by their carry (33.04 and 33.02 codes) have DNLs of 0.856 and 0.786 LSB. Before, the failing die had a short carry (30.24 codes, 3.1 sigma below a mean of 31.54), and the dies with DNLs near 0.85 LSB sat at 30.5 codes. The carry's spread is the same (0.42 against 0.41 codes), because it is set by the MIM mismatch of bits 10 to 5, but its mean moved from 31.54 to 32.14 codes. With the mean weights of the 200 dies, 32 (w10 - w9 - w8 - w7 - w6 - w5) / w5 is 32.08 codes, so the shift lies in the extracted weights of bits 10 to 5, which the new switch cells and routes changed, and not in HBRM. The long side of the carry reaches the DNL row sooner (about 33.1 codes) than the short side reaches a missing code (about 30.4 codes). The dnl rows over 200 dies therefore fall from 199/200 to 196/200, while the missing-code rows rise to 200/200. The 30 samples that sign-off runs meet every row. HBRM's one segment width does not correct the carry of one MSB bit against the others, and the segment-wise calibrator, still to be compared (`signoff/pending`), is where such a die would be caught.

Sample 65, which had 2 missing codes and a DNL of 1.000 LSB at commit ee76036, is another die under the same seed now, because the netlist holds other devices: it has a carry of 32.49 codes, no missing code, a DNL of 0.372 LSB and an INL of 0.911 LSB.

### The carry's window and frac(Q)

HBRM measures one segment width for every MSB segment, so the carry from M = 31 to M = 32, which sets bit 10 against bits 9 to 5, keeps the mismatch of those bits (finding 27 of the design review). A die meets the DNL row while that carry lies inside a window of carries, in codes of D. A long carry widens the code at the carry, and a short one narrows it to a missing code. The window's place depends on frac(Q) and on the die's S_m, so Ca sets it. The carry's mean and sigma are set by the MSB array and do not move with Ca.

`make mc N=200 KIT=ihp-sg13g2` drew the project's seed 0 and `make mc N=200 KIT=ihp-sg13g2 SEED=7` a second draw, both at commit 3941a69 with the DAC drawn at alpha 1.328 (it is the DAC of commit 06e47ad, and seed 0 gave the same figures as that commit's run above, die for die). Seed 7 was chosen as the second draw. The two draws took 7.9 and 6.5 minutes on eight cores, partly beside trial runs of the sweep below.

`make -j6 fracq KIT=ihp-sg13g2` then ran the 400 dies of both draws through `benches/fracq_sweep.tcl` at 19 points of frac(Q). At each point, each die's LSB array is scaled as a change of Ca would scale it (Q - 1 = (C_LS + C_PB) / Ca, divided by the same ratio of Ca on every die), and the die goes through the 12-decision loop, its own HBRM (the seed of its run, as the `linearity` post script takes it) and the clamped mapping. The window's edges are found on the mean die of the 400 by setting its bit 10 so that the carry takes a given value and bisecting on it. The margin of an edge is its distance from the dies' mean carry, 32.102 codes, in the dies' sigma of 0.419 codes (the carry that the weights predict, 2 (w10 - w9 - w8 - w7 - w6 - w5) in codes of D, which the bench's measured `carry_lsb` follows within the `carry_step` error). The drawn alpha of each point is the drawn 1.328 moved by the change of the measured alpha (1.3577 at tt), because the wiring beside Ca does not scale with it. No point has a reversal, and the INL edges lie 7.1 to 8.3 sigma out at every point, so the table leaves them out.

| frac(Q) | alpha drawn | mean S_m | dies with S_m under 49 | DNL yield | worst DNL | DNL edges (codes) | margins short, long (sigma) | Gaussian estimate of the DNL yield | missing-code edge | its margin (sigma) |
|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 0.05 | 1.3632 | 48.221 | 400 | 398/400 | 1.010 LSB | 30.844, 33.153 | 3.00, 2.51 | 0.9926 | 30.651 | 3.46 |
| 0.10 | 1.3601 | 48.360 | 399 | 396/400 | 1.065 LSB | 30.781, 33.091 | 3.15, 2.36 | 0.9900 | 30.588 | 3.61 |
| 0.15 | 1.3571 | 48.521 | 388 | 396/400 | 1.149 LSB | 30.719, 33.028 | 3.30, 2.21 | 0.9860 | 30.526 | 3.76 |
| 0.20 | 1.3542 | 48.706 | 344 | 395/400 | 1.205 LSB | 30.657, 32.966 | 3.45, 2.06 | 0.9801 | 30.464 | 3.91 |
| 0.25 | 1.3512 | 48.938 | 237 | 392/400 | 1.233 LSB | 30.595, 32.904 | 3.60, 1.91 | 0.9721 | 30.402 | 4.06 |
| 0.30 | 1.3482 | 49.175 | 120 | 396/400 | 1.065 LSB | 30.533, 33.477 | 3.74, 3.28 | 0.9994 | 30.341 | 4.20 |
| 0.35 | 1.3453 | 49.402 | 44 | 398/400 | 1.121 LSB | 30.472, 33.414 | 3.89, 3.13 | 0.9991 | 30.279 | 4.35 |
| 0.40 | 1.3423 | 49.602 | 3 | 399/400 | 1.205 LSB | 30.411, 33.353 | 4.03, 2.98 | 0.9986 | 30.218 | 4.49 |
| 0.45 | 1.3394 | 49.751 | 0 | 400/400 | 0.870 LSB | 30.350, 33.292 | 4.18, 2.84 | 0.9977 | 30.158 | 4.64 |
| 0.50 | 1.3365 | 49.851 | 0 | 398/400 | 0.926 LSB | 30.289, 33.231 | 4.32, 2.69 | 0.9965 | 30.097 | 4.78 |
| 0.55 | 1.3336 | 49.913 | 0 | 398/400 | 1.010 LSB | 30.229, 33.171 | 4.47, 2.55 | 0.9946 | 30.037 | 4.93 |
| 0.60 | 1.3307 | 49.949 | 0 | 396/400 | 1.065 LSB | 30.169, 33.110 | 4.61, 2.41 | 0.9919 | 29.976 | 5.07 |
| 0.65 | 1.3278 | 49.976 | 0 | 395/400 | 1.121 LSB | 30.109, 33.045 | 4.75, 2.25 | 0.9878 | 29.917 | 5.21 |
| 0.70 | 1.3250 | 49.987 | 0 | 393/400 | 1.191 LSB | 30.049, 32.981 | 4.90, 2.10 | 0.9820 | 29.857 | 5.36 |
| 0.75 | 1.3221 | 49.993 | 0 | 388/400 | 1.247 LSB | 29.990, 32.916 | 5.04, 1.94 | 0.9740 | 29.798 | 5.50 |
| 0.80 | 1.3193 | 49.995 | 0 | 384/400 | 1.302 LSB | 29.931, 32.852 | 5.18, 1.79 | 0.9633 | 29.739 | 5.64 |
| 0.85 | 1.3164 | 49.996 | 0 | 376/400 | 1.386 LSB | 29.872, 32.788 | 5.32, 1.64 | 0.9492 | 29.680 | 5.78 |
| 0.90 | 1.3136 | 50.002 | 0 | 373/400 | 1.442 LSB | 29.813, 32.728 | 5.46, 1.49 | 0.9323 | 29.621 | 5.92 |
| 0.95 | 1.3108 | 50.034 | 0 | 368/400 | 1.470 LSB | 29.755, 32.669 | 5.60, 1.35 | 0.9120 | 29.563 | 6.06 |

The window is 2.31 codes wide where the mean S_m is under 49 (frac(Q) up to 0.25) and 2.94 codes wide above it, and within each branch both edges fall by 1.2 codes for each unit of frac(Q). S_m counts the partial codes at both ends of the segment, and while it stays under 49 the clamp of the output mapping (within S_m/2 raw codes of the segment's centre) leaves out the outermost raw code at each end, so the clamped code at the carry takes that raw code's width as well and reaches the DNL limit 0.6 codes of D sooner (one raw code is 32/S_m = 0.65 codes of D). The window is highest just above the branch, at frac(Q) 0.30 in the sweep, with margins of 3.74 and 3.28 sigma, but there S_m scatters by 0.3 raw codes from die to die (mostly HBRM's own noise on the partial codes, since the dies' 2Q scatters by 0.06), and the dies whose S_m falls under 49 take the lower branch: 120 of the 400 dies at frac(Q) 0.30 and 44 at 0.35, and each of the seven dies that fail at 0.30 to 0.40 has an S_m under 49. The long edge's margin falls below 3 sigma from frac(Q) 0.40 up. frac(Q) alone therefore cannot put both edges 3 sigma from the carry's mean: the 2.94-code window holds 7.0 sigma, but its middle lies 0.28 codes or more below the carry's mean wherever S_m keeps clear of 49 (frac(Q) 0.45 and up). The best point is frac(Q) 0.45, the lowest point at which no die's S_m falls under 49 (mean 49.75, 3.8 sigma of its die-to-die spread above 49). There all 400 dies meet every row, the long edge is 2.84 sigma out and the short edges 4.18 (DNL) and 4.64 sigma (missing code), and a Gaussian carry would give 99.77% for the DNL row against 98.78% at the former frac(Q) of 0.65.

The counted yields follow the estimate from the mean die where S_m keeps clear of 49: the 395 of 400 dies at frac(Q) 0.65 are the 196 and 199 of the two draws, die for die the dies that the `linearity` post script failed, and a Gaussian carry predicts 4.9 failing dies of 400 there. The long edge there, 33.045 codes, lies between the longest carry of a passing die (33.005 codes, sample 178 of seed 0) and the shortest of a failing one (33.140 codes, sample 70036), both as the weights predict them.

### Ca on ihp-sg13g2 from the sweep

Drawn alpha 1.3394 gives frac(Q) 0.45 by the sweep's rule, and the DAC is now drawn at alpha 1.339. `tclsh benches/fracq_sweep.tcl predict` on the tt die of seed 0's run, with Ca scaled from alpha 1.328 to 1.339, and `signoff sim signoff/alocap_ihp-sg13g2.toml linearity --samples 0` on the DAC drawn at 1.339 (before commit e03c42b, the same DAC as that commit) compare as below.

| tt | margin | frac(Q) | S_m | DNL | INL | carry |
|---|---:|---:|---:|---:|---:|---:|
| sweep's rule on the DAC at 1.328 | 1.3084 | 0.4568 | 49.630859 | 0.3581 LSB | 0.6167 LSB | 32.077 codes |
| DAC drawn at 1.339 | 1.3083 | 0.4599 | 49.630859 | 0.3581 LSB | 0.6167 LSB | 32.077 codes |

The carry is the one the weights predict, which Ca does not move (the bench's `carry_lsb` is 32.105 codes). frac(Q) comes out 0.003 higher than the rule gives, and S_m, DNL and INL are the same to the last digit.

At the corners the same run gives the windows below (`tclsh benches/fracq_sweep.tcl corners` on its folders, each corner's die at its own Q, margins in the tt sigma of 0.419 codes from that die's carry). ss_hot and ss_cold sit 0.02 lower in frac(Q) and so 0.03 codes higher in their long edge, and ff_hot has a carry 0.27 codes shorter.

| corner | frac(Q) | carry (codes) | DNL edges | margins short, long (sigma) | missing-code edge | its margin (sigma) |
|---|---:|---:|---:|---:|---:|---:|
| tt | 0.460 | 32.077 | 30.336, 33.277 | 4.16, 2.87 | 30.143 | 4.61 |
| ss_hot | 0.439 | 32.041 | 30.358, 33.300 | 4.02, 3.00 | 30.165 | 4.48 |
| ss_cold | 0.437 | 32.077 | 30.362, 33.304 | 4.09, 2.93 | 30.170 | 4.55 |
| ff_hot | 0.463 | 31.811 | 30.326, 33.268 | 3.54, 3.48 | 30.134 | 4.00 |

Every corner meets every row with the nominal die (DNL 0.358 LSB, INL 0.617 to 0.700 LSB, carry step error 0.025 to 0.074 LSB), and its S_m is 49.61 to 49.75, clear of 49.

### Both draws after the change

`make mc N=200 KIT=ihp-sg13g2` and the same with `SEED=7` were run again at commit e03c42b, the DAC drawn at alpha 1.339 (13.5 and 10.8 minutes on eight cores, partly beside the sky130A runs below). The Ca device is another size, so under the same seeds the samples are other dies than before. The table gives each draw's figures before (commit 3941a69, alpha 1.328) and after. The carry is the bench's `carry_lsb`.

| figure and row | seed 0 before | seed 7 before | seed 0 after | seed 7 after |
|---|---|---|---|---|
| margin, ratio_margin (at least 1.05): mean, worst | 1.2984, 1.2942 | 1.2985, 1.2932 | 1.3084, 1.3042 | 1.3081, 1.3034 |
| missing codes, missing_codes (at most 0): yield | 200/200 | 200/200 | 200/200 | 200/200 |
| DNL, dnl (at most 0.9 LSB): mean, worst, yield | 0.402, 1.121, 196/200 | 0.396, 1.010, 199/200 | 0.372, 0.717, 200/200 | 0.371, 0.609, 200/200 |
| INL, inl (at most 2 LSB): mean, worst, yield | 0.758, 1.162, 200/200 | 0.761, 1.091, 200/200 | 0.775, 1.204, 200/200 | 0.791, 1.145, 200/200 |
| reversals, monotonic (at most 0): yield | 200/200 | 200/200 | 200/200 | 200/200 |
| carry step error, carry_step (at most 0.25 LSB): mean, worst | 0.033, 0.042 | 0.033, 0.042 | 0.033, 0.042 | 0.033, 0.041 |
| headroom of B, bridge_rails (at least 0 V): worst | 0.2995 V | 0.2996 V | 0.2996 V | 0.2995 V |
| S_m: mean, least | 49.974, 49.721 | 49.975, 49.609 | 49.761, 48.961 | 49.763, 49.061 |
| frac(Q): mean, sigma | 0.647, 0.027 | 0.643, 0.034 | 0.457, 0.029 | 0.464, 0.031 |
| carry (codes of D): mean, sigma | 32.139, 0.419 | 32.131, 0.419 | 32.070, 0.393 | 32.175, 0.395 |

Every die of both draws now meets every row, where the dnl rows held in 196 and 199 of 200 before. One die has an S_m under 49 (sample 127 of seed 0, 48.961), and its carry keeps it inside the lower branch's window. A point of the sweep at the new dies' own Q (`tclsh benches/fracq_sweep.tcl point` with `-frac 0.4599` on both draws after, Ca ratio 1) gives the estimate from mean and sigma beside the counted yield, with the carry that the weights predict (mean 32.090, sigma 0.397 over the 400 dies):

| row | edges (codes) | margins short, long (sigma) | estimated yield | counted yield |
|---|---|---|---|---|
| missing_codes, missing_codes_mc | 30.142, none | 4.90, none | 100.00% | 400/400 |
| dnl, dnl_mc | 30.335, 33.277 | 4.42, 2.99 | 99.86% | 400/400 |
| inl, inl_mc | 28.967, 35.097 | 7.86, 7.57 | 100.00% | 400/400 |
| monotonic, monotonic_mc | none, none | | 100.00% | 400/400 |

Before the change the same estimate for the dnl rows was 98.78% (frac(Q) 0.65, margins 4.75 and 2.25 sigma) against the 395 of 400 counted. The rows that do not follow the carry are far from their limits in both draws: the margin's mean less 3 sigma is 1.3037 and 1.3031 against 1.05, and the carry step error's mean plus 3 sigma is at most 0.046 LSB against 0.25. The long edge lies 2.99 sigma from the new dies' mean carry (2.87 sigma from the tt die's carry in the sigma of the dies before), short of 3 sigma for the reason given above, and frac(Q) 0.46 is kept as the best point.

### sky130A at alpha 1.27

`make mc N=200` and `make mc N=200 SEED=7` on sky130A at commit 3941a69 (alpha 1.27, the design unchanged by this study) took 17.9 and 19.7 minutes on eight cores, beside the ihp-sg13g2 runs. Both draws meet every row in every die.

| figure and row | seed 0 | seed 7 |
|---|---|---|
| margin, ratio_margin (at least 1.05): mean, worst | 1.2491, 1.2452 | 1.2492, 1.2452 |
| missing codes, missing_codes: yield | 200/200 | 200/200 |
| DNL, dnl (at most 0.9 LSB): mean, worst, yield | 0.438, 0.791, 200/200 | 0.445, 0.721, 200/200 |
| INL, inl (at most 2 LSB): mean, worst, yield | 1.030, 1.317, 200/200 | 1.038, 1.443, 200/200 |
| reversals, monotonic: yield | 200/200 | 200/200 |
| carry step error, carry_step (at most 0.25 LSB): mean, worst | 0.069, 0.083 | 0.067, 0.084 |
| S_m: mean, least | 51.991, 51.850 | 51.990, 51.760 |
| frac(Q): mean, sigma | 0.619, 0.029 | 0.616, 0.032 |
| carry (codes of D): mean, sigma | 31.555, 0.350 | 31.568, 0.365 |

`make -j6 fracq` on sky130A swept the same 19 points on these 400 dies, and a point at their own Q (`-frac 0.6187`) gives the windows below, with the carry that the weights predict (mean 31.494, sigma 0.357). Both edges lie more than 3 sigma from the mean at tt, so Ca stays as it is.

| row | edges (codes) | margins short, long (sigma) | estimated yield | counted yield |
|---|---|---|---|---|
| missing_codes, missing_codes_mc | 30.021, none | 4.12, none | 100.00% | 400/400 |
| dnl, dnl_mc | 30.213, 33.097 | 3.59, 4.49 | 99.98% | 400/400 |
| inl, inl_mc | 28.991, 34.685 | 7.01, 8.93 | 100.00% | 400/400 |
| monotonic, monotonic_mc | none, none | | 100.00% | 400/400 |

The sky130A window has the same shape as that of ihp-sg13g2: 2.88 codes wide at its frac(Q) of 0.62, with both edges falling by 1.2 codes for each unit of frac(Q). Every die meets every row from frac(Q) 0.50 to 0.75. Below 0.50 the short edge comes within 3 sigma of the carry (2.87 sigma at 0.40), and from 0.25 down the dies whose S_m falls under 51 take the narrower branch, with missing codes in 2 to 4 dies. From 0.80 up, the dies whose S_m rises past 52.0 get missing codes (2 to 20 of 400), and the dnl rows hold in 397 down to 328 of 400 dies, which the mean die, at an S_m of 52.0, does not show. sky130A's carry lies 0.61 codes below that of ihp-sg13g2, nearer the middle of its window, which is why its frac(Q) of 0.62 serves.

The corners of the sky130A run of the same commit (`signoff sim signoff/alocap_sky130A.toml linearity --samples 0`, margins in the tt sigma of 0.357 codes) give:

| corner | frac(Q) | carry (codes) | DNL edges | margins short, long (sigma) | missing-code edge | its margin (sigma) |
|---|---:|---:|---:|---:|---:|---:|
| tt | 0.619 | 31.487 | 30.213, 33.097 | 3.57, 4.51 | 30.020 | 4.11 |
| ss_hot | 0.603 | 31.518 | 30.232, 33.116 | 3.60, 4.47 | 30.039 | 4.14 |
| ss_cold | 0.603 | 31.553 | 30.231, 33.115 | 3.70, 4.38 | 30.039 | 4.24 |
| ff_hot | 0.619 | 30.943 | 30.196, 33.080 | 2.09, 5.99 | 30.004 | 2.63 |

At ff_hot the carry of that DAC was 0.54 codes shorter than at tt, because its plates at `vrefp` settled short of it, which put its short edges 2.09 sigma (DNL) and 2.63 sigma (missing code) from the carry. With the standard-Vt PMOS of the `vcm` and top-plate gates (section Holding a plate at its reference) the carry at ff_hot is 31.272 codes against 31.413 at tt in the CI run of commit 0188544, 0.14 codes shorter. `benches/fracq_sweep.tcl` works on the flips, so its edges do not hold the difference of a bit's steps up and down, and neither the draws nor the sweep were run again on the DAC of that commit (alpha 1.277). No mismatch run is made at ff_hot.

## Trim ROM

The trim ROM reads a row of via-programmed NMOS cells onto precharged bitlines and latches the selected column of each pair. A read is timed from the rising `clk` alone. The edge gives a short low pulse on `set_b`, two skewed stages and an inverter long, which sets a run latch of two NAND gates. `run` raises the wordline of the latched row and starts a chain of seven skewed stages. The strobe opens after the second stage and closes after the seventh, and its close resets the run latch, so the wordline falls and precharge starts. Precharge is on only while `run` and the strobe are both low. Four transparent address latches are open while `clk` and `run` are both low, so they close on the rising `clk` and open again once the read is over and `clk` is low. A PMOS keeper of 2 um length holds each sense node at `vdd` while it reads 1. The same generators draw the ROM on both kits, and only the sizes below and the stated timing come from the kit files.

| device | sky130A | ihp-sg13g2 |
|---|---|---|
| cell | `nfet_01v8`, 0.42/0.15 um | `sg13_lv_nmos`, 0.48/0.13 um |
| logic NMOS, PMOS | 0.64/0.15 um, 0.96/0.15 um | 0.64/0.13 um, 0.96/0.13 um |
| long device of a skewed stage | 0.64/0.8 um (NMOS) or 0.96/0.8 um (PMOS) | 0.64/1.0 um or 0.96/1.0 um |
| keeper | 0.96/2.0 um | 0.96/2.0 um |

A skewed stage draws only the device that switches on the edge `run` starts long, and the other at the least length, so the chain passes the rising `run` slowly and returns within about one gate delay a stage once `run` falls. The NAND gates that drive the strobe, precharge and address-latch buses are twice as wide as the other logic, and the strobe and its complement are each driven by four fingers.

### Read timing

The read path before this design made its strobe from delayed copies of `clk` and started precharge when `clk` and the strobe were both low, and its row decoder gated `clk` with the address pins. A probe on the extracted ROM of the CI run of c0610ae found the least `clk` high and low times at 3.5 and 2.0 ns at sky130A ss_cold and 4.0 and 2.5 ns at ihp-sg13g2 ss_hot, a 6 ns clock at 50% duty reading every word as 0xFF at both slow corners, and an address change 0.3 to 4 ns after the rising `clk` reading the old word or the wired AND of two rows (design review, findings 33 and 34).

The first drawing of the present design set the run latch with a pulse three minimum inverters long and timed the strobe from `run` itself. At sky130A ss_cold that pulse lasted 0.3 ns, `run` carried the first delay stage's 0.8 um gate, and the latch never set, so the strobe stayed low. The pulse now runs through two skewed stages, and the chain starts from the buffered `run_d`. At ihp-sg13g2 ss_cold a strobe driven by two fingers reached 0.8 V of 1.08 V before a three-stage close ended it, and no word was latched. The strobe now has four fingers for each polarity and closes five stages after it opens. A first address input inverter of 0.8 um length delayed the address past the latch's close, for a hold below zero, but it raised the setup at sky130A ss_cold to between 0.8 and 1.2 ns, so the input inverter is of the least length.

The stated figures hold on both kits at every signed-off corner. Each was found by runs of the `read` bench on the extracted ROM with that one figure changed in the deck and the others at their stated values (`signoff sim signoff/alocap_KIT.toml read --corner C --samples 0` on the working tree that became commit e78867f, each deck then rerun with the `.param` line changed). The table gives the shortest figure that read every word and the next shorter one tried that did not, at the worst corner of either kit.

| figure | stated | reads right at, worst corner | fails at |
|---|---|---|---|
| least `clk` high time | 0.5 ns | 0.35 ns (ss_hot and ss_cold, both kits) | 0.25 ns |
| least `clk` low time | 1.0 ns | 0.7 ns (sky130A ss_cold) | 0.6 ns |
| least period | 8.0 ns | 6.5 ns (ss_hot and ss_cold, both kits) | 6.0 ns |
| address setup | 0.3 ns | 0.15 ns (every corner) | 0.1 ns (sky130A ss_cold) |
| address hold | 0.4 ns | 0.25 ns (ss_hot and ss_cold, both kits) | 0.15 ns |

At tt the same runs read right at 0.25 ns high, 0.35 to 0.6 ns low, 5 ns period (4 ns on ihp-sg13g2), 0.1 ns setup and 0.15 ns hold. The least low time is set by the address latches more than by the pulse. They open only when `clk` falls, so after a long high time the next address has the low time to pass them. The least period is the read's own run, about 5.7 ns at the slow corners, and the precharge behind it. An address setup near zero failed in a few runs at one value and passed at the next lower one (sky130A ss_cold at 0 and 0.1 ns), where the late address met the decoder as `run_d` rose, so only values from 0.15 ns up are counted as passing.

### Figures per corner

The figures below come from the CI run of commit 9c2348b on eight cores (`signoff run signoff/alocap_KIT.toml`, ROM extracted with capacitance only). The bracketed figures are those of the CI run of commit 06e47ad, with the read path before this design. The bitline of a 1 at the window's end (`bl_one_pct`, row `rom_bitline`) is now a precharged bitline, because the read is over by then, and the bitline of a 1 while the output latch is open (`bl_open_pct`, own row `rom_bitline_open`) is the one that matters. It still carries the dip that its discharging neighbours couple into it. The strobe ratio is the least, over the reads, of the strobe's opening over the slowest half-supply fall of a bitline that reads 0 in the same read, both from the rising `clk`.

| corner | errors | access | bitline of a 1, window's end / latch open | strobe opens | strobe closes | slowest bitline fall | strobe ratio |
|---|---|---|---|---|---|---|---|
| sky130A tt | 0 | 2.288 ns (3.391) | 100.00% (99.86) / 88.56% | 1.829 ns (3.099) | 3.640 ns (4.327) | 1.294 ns | 1.415 |
| sky130A ss_hot | 0 | 3.329 ns (4.884) | 99.99% (99.79) / 88.89% | 2.665 ns (4.460) | 5.406 ns (6.267) | 2.020 ns | 1.336 |
| sky130A ss_cold | 0 | 3.603 ns (5.141) | 99.99% (99.90) / 89.33% | 2.911 ns (4.632) | 5.530 ns (6.378) | 2.002 ns | 1.463 |
| sky130A ff_hot | 0 | 1.801 ns (2.740) | 99.88% (99.63) / 88.30% | 1.462 ns (2.529) | 3.046 ns (3.606) | 1.013 ns | 1.460 |
| ihp-sg13g2 tt | 0 | 2.083 ns (3.480) | 99.51% (99.85) / 86.12% | 1.648 ns (3.230) | 3.329 ns (4.432) | 1.115 ns | 1.500 |
| ihp-sg13g2 ss_hot | 0 | 3.398 ns (5.584) | 99.99% (99.63) / 86.95% | 2.678 ns (5.151) | 5.536 ns (7.149) | 1.817 ns | 1.489 |
| ihp-sg13g2 ss_cold | 0 | 3.091 ns (4.349) | 100.00% (99.89) / 87.08% | 2.308 ns (3.912) | 4.185 ns (5.088) | 1.862 ns | 1.265 |
| ihp-sg13g2 ff_hot | 0 | 1.702 ns (3.309) | 100.00% (99.84) / 85.10% | 1.395 ns (3.124) | 3.329 ns (4.489) | 0.809 ns | 1.753 |

The access time fell by 30 to 49% at every corner, because the strobe now opens 1.27 to 1.75 times the slowest bitline's fall after the rising `clk` where it opened 3.2 to 5.6 times after it. The slowest fall is that of bitline 1, the column whose other seven cells are programmed and load it with their drains, and at sky130A ss_cold it is 2.00 ns from the rising `clk`, of which the edge pulse, the run latch, its buffers and the decoder take about 1.6 ns. The earlier study's 1.55 ns for the last bitline at ss_cold was read in a run where that column did not discharge last. The ratio is lowest at ihp-sg13g2 ss_cold, where the skewed stages are quickest against the cells, and every word still reads right there with the latch open for 1.9 ns. A strobe that opens before a bitline has fallen shows the sense node's old value on `q` for the difference and then the right one, so `access_ns` grows but `errors` stays at zero while the strobe closes after the fall. The margin is kept rather than cut further, because mismatch and the other extractions move the bitline and the chain by different amounts.

Over the 30 mismatch samples at tt of the same CI run, no bit was read wrong on either kit. On sky130A the access time ran from 2.255 to 2.334 ns (mean 2.294 ns, sigma 0.021 ns), the strobe ratio from 1.346 to 1.432 and the bitline of a 1 while the latch is open from 88.23 to 88.92%. On ihp-sg13g2 the access time ran from 2.066 to 2.119 ns (mean 2.091 ns, sigma 0.014 ns), the strobe ratio from 1.451 to 1.520 and the bitline of a 1 while the latch is open from 85.71 to 86.35%.

The read of word 15 with `clk` held high for 2 us changed no bit of `q` at any corner. With one programming via removed (`tests/faults/rom_via_removed.patch`), `errors` was 2 at every corner of both kits in `signoff sim ... read` runs on a patched copy of the working tree of commit e78867f (word 0 reads a 1 on bit 0), and the fault `rom_via_removed` of the CI run failed `spec:rom_pattern` on both kits. The patch then removed the via of word 0, bit 0. With the ihp-sg13g2 content of S_m 49.630859 (word 0x6343), that cell stores a 1 and has no via, so the patch changed nothing and the fault was not caught in the 2-core CI run of commit bdbb044. The patch now removes the via of word 0, bit 2 (row 0, column 4), which stores a 0 on both kits (0x68 and 0x63).

### Access time against the hand figure

`benches/read_hand.tcl` takes each node's capacitance from the extracted netlist (the imaginary part of the node's admittance at 100 MHz, with the ROM in a read of word 15) and each driver's current from the kit's models at the corner. Each stage takes C times half the supply over the driver's effective current, the mean of its current at full gate and half drain and at half gate and full drain, after "The effective drive current in CMOS inverters" (Na and others, IEDM 2002). The stages are summed along the strobe path (clock buffers, the `set_b` NAND, the run latch, its two buffers, two skewed stages through their long devices, the strobe NAND and its four-finger inverter) and the data path (the same up to `run_d`, decoder NAND4, wordline driver, bitline, sense inverter). The latch adds the transmission gate and the output inverter with the bench's 10 fF load. The hand figures come from the netlists extracted at commit e78867f, which the read path has kept since, and the bench figures from the CI run of the table above.

| kit, corner | bitline (C, half swing) | data path | strobe opens, hand / bench | access, hand / bench |
|---|---|---|---|---|
| sky130A tt | 29.4 fF, 0.29 ns | 1.70 ns | 2.15 ns / 1.83 ns | 2.53 ns / 2.29 ns (1.11) |
| sky130A ss_cold | 29.4 fF, 0.43 ns | 2.73 ns | 3.50 ns / 2.91 ns | 4.12 ns / 3.60 ns (1.14) |
| sky130A ff_hot | 29.9 fF, 0.22 ns | 1.27 ns | 1.60 ns / 1.46 ns | 1.87 ns / 1.80 ns (1.04) |
| ihp-sg13g2 tt | 36.6 fF, 0.26 ns | 1.32 ns | 1.50 ns / 1.65 ns | 1.77 ns / 2.08 ns (0.85) |
| ihp-sg13g2 ss_hot | 36.8 fF, 0.44 ns | 2.16 ns | 2.43 ns / 2.68 ns | 2.88 ns / 3.40 ns (0.85) |
| ihp-sg13g2 ff_hot | 37.5 fF, 0.20 ns | 0.94 ns | 1.22 ns / 1.40 ns | 1.41 ns / 1.70 ns (0.83) |

The hand figure is within 17% of the bench at every corner of both kits, and like the bench it puts the strobe on the access path, with the data path 0.2 to 0.8 ns ahead of it. At sky130A ss_cold the first hand run gave a latch stage of 4.7 ns, because the operating point of the probe deck had settled on the output latch's balance point, where the probe reads its gain (q[0] read 130 fF against 12 fF at tt). The deck now starts that latch from a stable state with a `.nodeset`.

### Least high time against the hand figure

The run latch holds once `run` has risen and its feedback NAND has pulled `run_fb` low, so `set_b` must stay low for those two stages, and a `clk` high time shorter than the edge pulse shortens `set_b` by as much. The hand figure of the least high time is the sum of the two stages (`hand_least_high_ns` of `benches/read_hand.tcl`): 0.20 ns at sky130A tt, 0.33 ns at ss_cold and 0.15 ns at ff_hot, 0.14 ns at ihp-sg13g2 tt and 0.23 ns at ss_hot. The bench read every word at 0.25 ns and not at 0.15 ns at tt on both kits, and at 0.35 ns and not at 0.25 ns at sky130A ss_cold and ihp-sg13g2 ss_hot. The hand figures lie inside those brackets or at most 0.03 ns below them, so they would catch a factor of 2.

### Keeper

The first version had no keeper. In a read at tt on the extracted ROM on sky130A, a bitline that reads 1 fell from 1.80 V to 1.42 V (79% of the supply) within a nanosecond of the rising `clk`, as its neighbours discharged, and stayed there, while the wordline's rise had first lifted it by up to 0.18 V. The coupling comes from the neighbouring bitlines in the array and from the metal1 tracks that fan the bitlines out to their slices, which run side by side in the read rows. The keeper restores the selected bitline within the window, and with the read path before the present one the lowest bitline of a 1 at the end of the window rose to 99.5% or more at every corner of both kits. The present read measures it while the output latch is open, within 2 to 6 ns of the rising `clk`, where the dip is still being taken back, and it reads 85.0 to 89.4%.

### Rules of ihp-sg13g2

The first ROM drawn on ihp-sg13g2 passed LVS and failed DRC on the rules below, which sky130A does not have or which the layout met there by its sizes. Each is now a rule in the kit file that the generators read, and every view drawn on sky130A stayed byte-identical apart from Magic's timestamps.

| rule (KLayout deck) | kit rule | what the generators do |
|---|---|---|
| Metal1 endcap enclosure of Via1 0.05 um on two opposite sides (V1.c1) | `mcon_li_end`, 45 nm beyond the via's 0.2 um square | the li under the via of each channel pin runs on past it |
| Metal1 space 0.18 um (M1.b), between a gate pad and the li of another pin in the same column | `li_space` | the channel tracks are spaced so that two pins in one column, or a pin and a gate pad, keep the space (a track pitch of 0.48 um instead of 0.42 um) |
| Metal1 area 0.09 um2 (M1.d) | `li_area` | the li pad on each cell's drain is 0.32 by 0.29 um |
| pSD enclosure of a PFET gate and space to an NFET gate 0.30 um (pSD.i, pSD.j) | `gate_tap`, 330 nm | each logic row keeps its gates 0.33 um from the tap strips |
| Metal1 enclosure of Via1 0.01 um (V1.c) | `mcon_li_enclosure` | the li of the array's tap columns is as wide as its vias |

### Bitline against the leakage

The worst column for leakage is bitline 1, which reads the single 1 of word 15 with the seven other cells programmed. Once the strobe has closed, the wordline is off and precharge is on, so the bitline of a 1 is left to leakage only while `run` is high, at most 5.7 ns. The second run of `benches/read_hand.tcl` holds the keeper's gate at `vdd` and forces the precharge gate high from 15 ns on, and measures the droop from 100 ns to 200 ns.

| kit, corner | seven cells' leakage | bitline C | droop in 10 ns, hand / keeper and precharge held off |
|---|---|---|---|
| ihp-sg13g2 ff_hot | 22.2 nA | 37.5 fF | 5.92 mV / 7.04 mV (0.84) |
| ihp-sg13g2 ss_hot | 0.45 nA | 36.8 fF | 0.12 mV / 0.77 mV |
| sky130A ff_hot | 0.53 nA | 29.9 fF | 0.18 mV / 3.02 mV |

On ihp-sg13g2 at ff_hot, where a cell leaks 3.2 nA, the hand droop is within 16% of the run. Where the leakage is below 1 nA, the held-off bitline is still 1 to 7% above `vdd` at 100 ns from the kick that the read couples into it, and its decay, not the leakage, sets the simulated figure. The bench's lowest bitline of a 1 while the latch is open (85.0 to 89.4%) is set by the coupling from discharging neighbours, which the keeper takes back within the read.

### Wire resistance

The ROM is extracted with capacitance only. A run of the `read` bench on the ROM extracted with wire resistance, once at the slowest corner of each kit (a copy of the working tree of commit e78867f with `parasitics = "rc"` for the ROM), gave an access of 4.029 ns against 3.692 ns at sky130A ss_cold (9.1% apart) and 3.573 ns against 3.483 ns at ihp-sg13g2 ss_hot (2.6% apart), with every word read right. The access row keeps more than 6 ns of margin on both kits, so the capacitance-only figures are used. The sky130A figure moved more than with the read path before (6.4%), because the run latch, its buffers and the address-latch buses run across the two bottom rows on metal1.

### Running the bench

The bench runs on the trapezoidal rule with some damping (`xmu=0.4`). It ran on Gear's rule before, because the old strobe rang while low under the plain trapezoidal rule and stopped one faulted read at ff_hot on ihp-sg13g2, and Gear's rule took 1,920 time points for a run of the present read path at ihp-sg13g2 ss_hot where the trapezoidal rule took 1,369. Under the plain trapezoidal rule, mismatch sample 7 of ihp-sg13g2 at tt stopped with a timestep too small at 90.2 ns, in the read of word 3 at the least high time (CI run of commit 9ce0fdd). The same deck ran through with `xmu` at 0.45 or 0.4 and under Gear's rule, and gave an access of 2.098, 2.068 and 2.094 ns. With `xmu=0.4` the figures of the corner runs moved by up to 3.3% against the plain rule (sky130A tt access 2.365 to 2.288 ns).

The supply ramp is drawn in ten straight pieces of 1 ns. With a single ramp, ihp-sg13g2 at ss_cold stopped with a timestep too small near 0.44 V, where every latch in the read path leaves its balance point at once, under every rule and tolerance tried (trapezoidal, Gear of order 2, `gmin`, `rshunt`, `abstol`, `vntol`, without KLU), and ran through once breakpoints kept the step short. Five pieces of 2 ns still stopped mismatch sample 30 of ihp-sg13g2 at tt at 9.3 ns, where ten or twenty pieces ran through. The address moves as `clk` falls, where the two share their time steps, which took a run from 1,303 to 1,174 time points.

A `read` run at ihp-sg13g2 ss_hot, the slowest, takes 1,194 time points, about 6.5 Newton iterations each, and 90% of its time goes into loading the PSP devices. The step ceiling is 100 ns, which leaves the 2 us hold at the end to a few steps and took 78 points off a run. Run alone on this machine, that deck took 19.3 to 20.4 s of one core, and the post script 0.1 s. The machine's speed moved by up to half during the work (one earlier deck took 17.2 s and 27.4 s at different times, with nothing else running), so these figures are at the 20 s budget, as the read path before was (19 to 21 s in the CI run of commit 06e47ad). A run on sky130A at ss_cold took 11.9 s. In the CI run of commit 517b2bc on 2 cores, from the run folder's deck to the post script's figures, a `read` run took 17.2 to 26.1 s on ihp-sg13g2 (median 19.9 s, 14 of 34 runs over 20 s) and 9.2 to 17.2 s on sky130A, so the budget is not met in every run on ihp-sg13g2.

### Area

The ROM takes 2521 um2 on sky130A and 2599 um2 on ihp-sg13g2 (2163 and 2243 um2 before, CI runs of commits 9c2348b and 06e47ad), against the 1200 um2 of the stretch row. The read path is now five rows of logic (read timing, address latches, row decoder, and four slices a row), 51.1 by 39.5 um on sky130A and 52.7 by 39.9 um on ihp-sg13g2, and the array sits above it. Its rows are mirrored so that the top row always ends in a `vss` rail, on which the array's `vss` strap lands. Most of each row's height is its routing channel, which holds up to a dozen metal1 tracks because the bitlines fan out from the array's 0.69 um column pitch to slices about 12 um wide. The DAC and the ROM together take 12927 um2 on sky130A and 27674 um2 on ihp-sg13g2 (`dac_rom_area_um2`, recorded without a bound). The space beside the array on the top row is empty.

## Views of the ROM

`make views` writes the views of the reference design on sky130A into `views/sky130A/` (README, section Views). The figures below come from the run of `make -j8 views KIT=sky130A` on the working tree that became the commit of this section, on the ROM that `signoff extract signoff/alocap_rom_sky130A.toml rom` wrote.

### LEF

| cell | size | pins |
|---|---|---|
| `bridge_dac` | 136.300 by 75.960 um | 41 |
| `rom` | 51.070 by 49.155 um (2510.35 um2, the Liberty's area) | 15 |

Magic writes a pin from the geometry under its label. The supply labels of both blocks were squares, so the first LEFs had a 0.37 um square for each supply of the ROM and stubs of 1.8 by 0.6 um on the DAC. The ROM's supplies are now labelled along the whole metal2 strap that joins their rails at each edge of the read path (0.37 by 31 um each), and the DAC's along the whole metal3 rail of the switch row (0.6 by 130 um). `signoff run signoff/alocap_sky130A.toml --only lef,rebuilt` passed on both cells (every pin on its own net's metal, no metal outside a PIN or OBS), with the committed LEFs and `rom.v` equal to the built ones.

### Liberty

The characteriser (`benches/characterise.tcl`) runs ngspice on the extracted ROM with the models that the sign-off decks of the corner include (from the kit file's `corners` recipe) and the solver options of `signoff`'s own arc decks, but at trtol 1 instead of 0.15: on twelve reads at tt that moved no delay by more than 0.05% and no transition by more than 0.4%, and the run took 55 s instead of 120 s. Each grid point of the tables (clk transition 0.02, 0.2 and 0.8 ns from 20 to 80%, load 1, 5, 20 and 50 fF) is one transient of reads with a 10 ns period. At 0.2 ns and 5 fF the ROM reads all 16 words, each after words that give each of its bits the other value (64 reads). At the other points it reads the slowest word of each bit and edge of that run, each after such a word. An entry is the delay of the slowest word (clk 50% to the last 50% crossing of the bit) and that word's 20 to 80% transition. Setup, hold, the least high and low times of `clk` and the least period are found by bisection to 5 ps, each address bit moving at its own time in one run, between a value that must fail and one that must read right; a bracket that does not hold, or a search that does not close in 40 steps, stops the run. The capacitance of each pin is its charge over the swing in the first nanosecond of its edges, the leakage the supply current over the last 200 ns of a 2 us quiet time, and the energies those of the supply over a read (clk rise and fall), over a read that moves bits (q), and over address edges with `clk` held high, less leakage and the load's CV2.

| corner | clk to q, at 0.2 ns and 5 fF, worst bit (all entries) | setup, worst bit (rise, fall) | hold, worst bit (rise, fall) | least high, low, period | leakage |
|---|---|---|---|---|---|
| tt | 2.30 ns (2.07 to 2.63 ns) | 0.04 ns (-0.10, 0.04) | 0.20 ns (0.20, 0.01) | 0.21, 0.38, 4.08 ns | 28.9 nW |
| ss_hot | 3.30 ns (2.98 to 3.77 ns) | 0.05 ns (-0.13, 0.05) | 0.25 ns (0.25, 0.02) | 0.30, 0.53, 5.94 ns | 417 nW |
| ss_cold | 3.57 ns (3.23 to 4.08 ns) | 0.13 ns (-0.13, 0.13) | 0.32 ns (0.32, -0.06) | 0.28, 0.63, 6.20 ns | 0.85 nW |
| ff_hot | 1.79 ns (1.62 to 2.04 ns) | 0.01 ns (-0.08, 0.01) | 0.16 ns (0.16, 0.04) | 0.18, 0.29, 3.32 ns | 21.1 uW |

The address latch closes a little after the 50% point of the rising `clk`, so an address bit that rises may come up to 0.08 to 0.13 ns after it and is still taken (a negative setup), and the hold of a rising bit is about as long. The figures lie inside the stated timing of the README (setup 0.3 ns, hold 0.4 ns, high 0.5 ns, low 1.0 ns, period 8 ns) and agree with the brackets that the `read` bench found (section Read timing). The leakage at ff_hot is that of the whole read path at 125 C and 1.98 V, 11 uA from the supply.

Over the 16 words the delay of a bit and edge lies within 0.83% (at tt, 0.2 ns and 5 fF; over all bits 2.155 to 2.205 ns rising and 2.266 to 2.302 ns falling), but the rise time of `q` moves by up to 15% for one bit with the word and the word read before it (0.144 to 0.192 ns over all bits), because the bitlines beside a bitline that reads 1 discharge and couple into it while the latch is open. A first sign-off run at tt with a draft Liberty compared each slew with the slowest side state of `signoff`'s own enumeration, whose slowest word need not be the characteriser's: with the characterised tables, interpolated at that run's points, the delays agree with its ngspice within 0.75% and 22 of its 32 slews within 5%, and the other ten are 5.5 to 12.2% off, all of them rise times or points between the grid's. `signoff/alocap_rom_sky130A.toml` therefore sets `differs.side_states`, so that each entry is compared with the state that gives it. The same run gave the capacitances at 4.52 fF for `clk` and 4.69 to 5.48 fF for the address (the characteriser: 4.52 and 4.68 to 5.47 fF), the leakage at 27.6 to 32.0 nW (28.9 nW), the energy of a read at 2.54 to 3.15 pJ (2.66 pJ) and an address bit's rise and fall at 13.8 to 15.3 fJ (14.0 fJ).

### Against the read bench

`benches/lib_vs_read.tcl` interpolates the greatest clk-to-q delay of the Liberty at the `read` bench's edge (100 ps, 60 ps from 20 to 80%) and load (10 fF) and compares it with the bench's `access_ns`. With the `read` runs of the 8-core CI run of commit 8fe7955 it gave 2.271 ns against 2.288 ns at tt (-0.8%), 3.270 against 3.329 ns at ss_hot, 3.536 against 3.603 ns at ss_cold and 1.770 against 1.801 ns at ff_hot (-1.7 to -1.9%). The bench's access time is the last bit of the worst read and rides on the bench's own address and clock schedule, so it sits just above the slowest single arc. CI runs the comparison at tt with a 10% bound, which catches a factor of 2, a swapped edge or a Liberty left behind by a change of the read path.

### Running the models configuration

A first `signoff run signoff/alocap_rom_sky130A.toml` with a draft Liberty at tt alone (the other corners missing) took 55 minutes on 8 cores and 232 minutes of CPU: `logic` 395 s (299 steps of 9.45 ns at trtol 0.5), the leakage of three states by operating point, and `arcs` about 590 transients of 30 to 60 ns at trtol 0.15, each 10 to 20 s, since every side state of each arc is simulated. The characteriser's runs of all four corners took 56 minutes on 8 cores (`make -j8 views`, with one restart after a fault in its own static run). The whole configuration is thus hours of one machine and does not fit beside the rest of CI in 60 minutes on 2 cores, so CI runs its `lock` and `liberty` checks and `make views-signoff` runs it whole (`signoff/pending`, row `alocap:views:rom_models_ci`). With the characterised Liberty of all four corners and `differs.side_states`, `signoff run signoff/alocap_rom_sky130A.toml` on the working tree that became commit cd3d714 (under `taskset -c 2-7`, partly beside the 2-core CI run of the commit after it) took 71 minutes: `lock` 3 of 3, `liberty` 29 of 29, `logic` 64 of 64 (1508 s), and `arcs` 395 of 396 (4281 s), with every delay, slew, setup, hold, capacitance and energy item passing at every corner. The one item that did not run is the leakage of ss_hot: the leakage deck of each corner holds 16 copies of the ROM in one operating point and takes 6 GB under the sparse solver, four of them ran side by side on this 24 GB machine, and the kernel killed that one for memory. The same deck run alone afterwards printed 401 to 469 nW for 14 of its 16 states, against the Liberty's 417 nW, before it was stopped for the CI runs, inside the factor of 1.35 that `arcs` allows; the whole configuration was not run again in the session. In CI, on 2 cores, at most two such decks would run together.

## HBRM calibration

A conversion takes 12 decisions on the 11 capacitors, and the raw code holds decision t at bit 12 - t. Within an MSB segment the LSB decisions split the residue about the segment's centre, so a segment of 2Q raw codes has a partial code at each end, each frac(Q) wide. HBRM collects m 2^i = 1280 raw codes a pass in the window from 2058 to 2121, which straddles the carry from M = 32 to 33. A code with at least m/2 hits adds 1 to S_m and a code with fewer adds N/m. Five passes are averaged as a ratio of integers and rounded to Q7.9. Because only about 2Q of the window's 64 codes are ever hit, a full code collects about 1.26 m hits, so a partial code counts whole from a width of about 0.4 and S_m comes out above 2Q by up to 2(1 - frac(Q)). The output mapping refers the LSB part to the segment's centre and clamps it to the segment, so a partial code is never placed outside its own segment.

The engine's figures are checked in `tests/hbrm.test` against hand calculations: the 2+2-bit example of the reference paper (section III and IV: S_m = 3 and beta = 4/3 at alpha 1.8, a DNL of -0.52 against one LSB-array step at alpha 1.45), S_m from histograms that the test builds code by code, and one conversion followed decision by decision against the residues written in the test.

## Choosing Ca and the unit

HBRM corrects only the ratio between the arrays, so the mismatch inside the MSB array and the bias of S_m are left, and both depend on the unit and on frac(Q). `benches/hbrm_study.tcl` runs the 12-decision loop and HBRM on behavioural dies. Every MIM device (63 MSB units, 31 LSB units, the termination unit and Ca) gets its own Gaussian error with sigma = A/sqrt(W L), and C_PB/C_LS is swept from 1.3% to 5.5% at alpha 1.308, which moves Q over one whole period. Every point holds 30 dies, die k drawn and calibrated with seed k, so the same dies appear at every point. You run all configurations with `make -j4 study` (about 9 minutes each with four at a time), and each writes `build/study/MODELS_UNIT/table.md` and the figures of every die in `samples.tsv`.

| model set | A | W, L | sigma of a 20 fF unit |
|---|---|---|---|
| `libs.tech/combined` (sign-off) | 0.47% um | w + 0.15 um, l + 0.15 um | 0.149% |
| `libs.tech/ngspice` | 2.8% um | w - 0.025 um, l - 0.025 um | 0.938% |

Both figures are kit facts (`mim sigma_pct_um` and `mim other_models` in `tcl/alocap/kits/sky130A.tcl`). Note that the plan's 0.156% for a 20 fF unit divides by the drawn 3.01 um side instead of the model's 3.16 um.

A die fails when it has a missing code, a DNL above 0.9 LSB, an INL above 2 LSB or a reversal. The table gives the run of `tclsh benches/hbrm_study.tcl -models combined -unit 20f -out build/study/combined_20f`, made with the script as first written, which held the ngspice constants itself. They now sit in the kit file with the same values. The binding method is the per-die HBRM with the clamped mapping. The other columns give the failing dies of the plain mapping (D = 32 M + floor(32 L / S_m)) and of S_m rounded to a whole number, and the worst DNL and INL with the stored default S_m (HBRM on the nominal DAC of the point, applied to every die) and with a per-MSB-bit correction (six MSB weights fitted to the segment edges of a full-scale histogram, as the script's comment defines it).

| C_PB/C_LS (%) | Q | frac(Q) | mean S_m | 2Q | fails | DNL | INL | plain fails | integer fails | default DNL / INL | per-bit DNL / INL |
|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 1.3 | 25.008 | 0.008 | 50.052 | 50.017 | 0 | 0.67 | 0.97 | 29 | 0 | 0.87 / 0.80 | 0.48 / 0.64 |
| 1.5 | 25.056 | 0.056 | 50.138 | 50.112 | 0 | 0.73 | 0.91 | 30 | 1 | 0.72 / 0.91 | 0.45 / 0.67 |
| 1.7 | 25.103 | 0.103 | 50.253 | 50.206 | 0 | 0.79 | 0.87 | 30 | 1 | 0.69 / 0.87 | 0.49 / 0.64 |
| 1.9 | 25.151 | 0.151 | 50.379 | 50.301 | 0 | 0.83 | 0.93 | 28 | 0 | 0.65 / 0.86 | 0.44 / 0.64 |
| 2.1 | 25.198 | 0.198 | 50.533 | 50.396 | 0 | 0.62 | 0.90 | 22 | 0 | 0.62 / 0.89 | 0.40 / 0.62 |
| 2.3 | 25.245 | 0.245 | 50.695 | 50.491 | 0 | 0.60 | 0.95 | 15 | 2 | 0.60 / 0.85 | 0.41 / 0.60 |
| 2.5 | 25.293 | 0.293 | 50.895 | 50.586 | 0 | 0.57 | 0.92 | 9 | 2 | 0.58 / 0.86 | 0.54 / 0.57 |
| 2.7 | 25.340 | 0.340 | 51.133 | 50.680 | 0 | 0.54 | 1.04 | 10 | 0 | 0.54 / 0.88 | 0.47 / 0.55 |
| 2.9 | 25.388 | 0.388 | 51.340 | 50.775 | 0 | 0.51 | 0.99 | 4 | 0 | 0.51 / 0.99 | 0.51 / 0.52 |
| 3.1 | 25.435 | 0.435 | 51.545 | 50.870 | 0 | 0.48 | 1.08 | 2 | 0 | 0.48 / 0.96 | 0.56 / 0.52 |
| 3.3 | 25.482 | 0.482 | 51.691 | 50.965 | 0 | 0.46 | 1.03 | 1 | 0 | 0.46 / 0.91 | 0.62 / 0.49 |
| 3.5 | 25.530 | 0.530 | 51.790 | 51.060 | 0 | 0.43 | 1.00 | 1 | 0 | 0.43 / 0.88 | 0.59 / 0.48 |
| 3.7 | 25.577 | 0.577 | 51.868 | 51.154 | 0 | 0.40 | 0.96 | 1 | 0 | 0.40 / 0.85 | 0.58 / 0.48 |
| 3.9 | 25.625 | 0.625 | 51.910 | 51.249 | 0 | 0.39 | 0.92 | 1 | 0 | 0.39 / 0.81 | 0.62 / 0.51 |
| 4.1 | 25.672 | 0.672 | 51.939 | 51.344 | 0 | 0.41 | 0.79 | 1 | 0 | 0.41 / 0.79 | 0.60 / 0.52 |
| 4.3 | 25.719 | 0.719 | 51.967 | 51.439 | 0 | 0.46 | 0.86 | 0 | 0 | 0.46 / 0.75 | 0.66 / 0.53 |
| 4.5 | 25.767 | 0.767 | 51.989 | 51.534 | 0 | 0.52 | 0.82 | 0 | 0 | 0.52 / 0.72 | 0.66 / 0.53 |
| 4.7 | 25.814 | 0.814 | 51.989 | 51.628 | 0 | 0.58 | 0.79 | 0 | 0 | 0.58 / 0.79 | 0.63 / 0.55 |
| 4.9 | 25.862 | 0.862 | 51.996 | 51.723 | 0 | 0.63 | 0.79 | 0 | 0 | 0.63 / 0.79 | 0.67 / 0.56 |
| 5.1 | 25.909 | 0.909 | 51.998 | 51.818 | 0 | 0.70 | 0.79 | 0 | 0 | 0.70 / 0.79 | 0.71 / 0.57 |
| 5.3 | 25.956 | 0.956 | 52.000 | 51.913 | 0 | 0.76 | 0.78 | 0 | 0 | 0.76 / 0.77 | 0.59 / 0.58 |
| 5.5 | 26.004 | 0.004 | 52.040 | 52.008 | 0 | 0.63 | 0.99 | 0 | 0 | 0.80 / 0.78 | 0.63 / 0.58 |

With the sign-off models and a 20 fF unit every die meets every row at every point, so the passing band of the clamped mapping is the whole period in this model, wider than the plan's 0.27 to 0.94. The worst DNL is 0.83 LSB at frac(Q) 0.151 and falls to 0.39 to 0.46 LSB between frac(Q) 0.53 and 0.72. The worst INL is 1.08 LSB at 0.435 and at most 0.96 LSB from 0.58 up. The mean S_m lies 0.73 raw codes above 2Q at frac(Q) 0.53, where the partial codes are counted whole, and sticks at 52.000 from frac(Q) 0.72 to 0.91.

The other configurations give, over their 660 dies, the failing dies and then the worst DNL and INL in LSB (the same runs, one configuration a process):

| configuration | clamped | plain | 12-bit output | integer S_m | default S_m | per-bit |
|---|---|---|---|---|---|---|
| combined, 20 fF | 0 (0.83, 1.08) | 184 (1.00, 1.23) | 660 (1.79, 2.38) | 6 (1.00, 1.15) | 0 (0.87, 0.99) | 0 (0.71, 0.67) |
| combined, 30 fF | 0 (0.72, 0.99) | 169 (1.00, 1.15) | 660 (1.59, 2.21) | 1 (0.93, 1.06) | 0 (0.76, 0.92) | 0 (0.73, 0.67) |
| combined, 40 fF | 0 (0.69, 0.94) | 166 (1.00, 1.10) | 660 (1.51, 2.10) | 0 (0.88, 1.01) | 0 (0.69, 0.87) | 0 (0.67, 0.66) |
| ngspice, 20 fF | 553 (3.29, 3.76) | 655 (1.58, 3.99) | 660 (6.70, 7.78) | 558 (3.41, 3.78) | 551 (3.86, 3.36) | 0 (0.72, 0.73) |
| ngspice, 40 fF | 381 (2.39, 2.79) | 614 (1.56, 3.04) | 660 (4.88, 5.90) | 403 (2.50, 2.86) | 380 (2.77, 2.52) | 0 (0.72, 0.71) |
| ngspice, 80 fF | 188 (1.75, 2.13) | 488 (1.51, 2.35) | 660 (3.60, 4.45) | 238 (1.86, 2.17) | 188 (2.03, 1.93) | 0 (0.87, 0.71) |

- The plain mapping steps back at up to 63 carries for frac(Q) up to 0.34 and fails 1 to 4 dies a point up to 0.67, so the binding figures use the clamped mapping.
- At the raw code's own resolution (the 12-bit output) every die has 768 to 896 missing codes, because a segment of 50 to 52 raw codes spreads over 64 output codes. That is why the output is the 11-bit code.
- S_m rounded to a whole number fails 6 dies at 20 fF, with DNL up to 1.00 LSB at frac(Q) 0.06 to 0.29.
- The stored default S_m passes every die with the sign-off models, with a worst INL of 0.99 LSB against 1.08 for the per-die HBRM. A die's HBRM S_m scatters about its own 2Q by 0.07 to 0.29 rms, while the dies' 2Q scatters about the nominal by only 0.08 rms, so at this mismatch the per-die estimate adds as much as it removes.
- With the `libs.tech/ngspice` mismatch, six times larger, HBRM fails most dies at every unit up to 80 fF, because the error is the mismatch inside the MSB array. Only the per-MSB-bit correction passes there. The sign-off figures use `libs.tech/combined`.

### The choice

The unit stays at 20 fF. With the sign-off models it meets every row on all 660 dies, and larger units only lower the worst DNL from 0.83 to 0.72 (30 fF) and 0.69 LSB (40 fF) at 1.5 and 2 times the capacitor area.

Ca is set so that frac(Q) lies in the middle of the region from 0.53 to 0.72 where the worst behavioural DNL is 0.39 to 0.46 LSB and the worst INL at most 1.00 LSB. At alpha 1.3 the extracted DAC had Q of 25.10 (frac(Q) 0.09 to 0.10 at every corner), where the model's worst DNL is 0.79 LSB. Q is 1 + (C_LS + C_PB)/Ca, and the extracted alpha of 1.336 against the drawn 1.300 puts 0.71 fF of wiring in parallel with Ca, so a Q of 25.65 needs 26.2 fF drawn, alpha 1.27 (Ca 2.3% lower, 2.00 x 5.95 um). On the extracted DAC this gives frac(Q) of 0.629 to 0.648 over the four corners and 0.568 to 0.697 over the 30 mismatch samples, which stays inside the region. On the transistor-level runs the worst DNL is 0.47 LSB at the corners and 0.69 LSB over the samples, and the worst INL 1.07 LSB and 1.44 LSB. These are above the behavioural figures at the same frac(Q), because the extracted unit weights differ by bit (the coupling of bit 5 above) and S_m sits at 52.000 against 2Q = 51.3.

The standard-Vt PMOS of the `vcm` and top-plate gates (section Holding a plate at its reference) widens the gate at B, and C_PB/C_LS at tt rose from 3.80% to 4.47%, which raised Q by about 0.15. At alpha 1.27 frac(Q) was then 0.77 at tt and 0.81 at ff_hot, where S_m passed 52.0 (52.119), the branch on which the sweep of section sky130A at alpha 1.27 found missing codes in some dies. The DAC is drawn at alpha 1.277, the largest drawn alpha whose Ca trim word is still 0xA3 (1.277 x 128 = 163.46), which gives frac(Q) of 0.623 to 0.688 over the four corners with S_m at 52.000 at each (`signoff sim signoff/alocap_sky130A.toml linearity --samples 0` on the working tree of the change).

The default S_m for the trim ROM is that of the typical extracted DAC, 52.000 (word 26624) in the tt run above. Applied to every one of the 30 transistor-level samples instead of each die's own HBRM, it gives no missing code and no reversal, a worst DNL of 0.693 LSB and a worst INL of 1.436 LSB (mean 1.080 against 1.068 with the per-die HBRM). These figures come from `tclsh benches/linearity_post.tcl FOLDER -stored 26624` run on each folder of the CI run of commit f5537ca.

## Unit on ihp-sg13g2

The study runs on ihp-sg13g2 when you give `-kit ihp-sg13g2`, which takes the MIM density, edge term, mismatch and side limits from `tcl/alocap/kits/ihp-sg13g2.tcl`. The unit and Ca are `cap_cmim` devices at 1.5 fF/um2 with an edge term of 0.0533 um, and A is 1.0% um, the mismatch of the sign-off models (a 200-instance ngspice run gave 0.16% sigma on a 6 um x 6 um cmim). The kit has no second model set, so `-models ngspice` is refused there and every run uses `combined`. The sweep, the 30 seeded dies a point and the pass limits are those of the sky130A study above, and Ca is drawn by `alo::dac::ca_shape` at alpha 1.308.

| unit | drawn side | sigma of a unit | Ca drawn | sigma of Ca |
|---|---|---|---|---|
| 40 fF | 5.11 um | 0.194% | 54.01 fF, 3.37 x 10.46 um | 0.167% |
| 50 fF | 5.72 um | 0.173% | 67.51 fF, 3.77 x 11.72 um | 0.149% |
| 60 fF | 6.27 um | 0.158% | 81.01 fF, 4.14 x 12.83 um | 0.136% |
| 80 fF | 7.25 um | 0.137% | 108.02 fF, 4.79 x 14.81 um | 0.118% |

A study folder named `KIT_MODELS_UNIT` runs on that kit, and a name without a kit runs on sky130A, so the sky130A folders keep their names. `make -j4 study` runs the four ihp-sg13g2 units with the rest. To run one unit alone, name its table, as in the example below.

```
make build/study/ihp-sg13g2_combined_60f/table.md
```

The figures below come from the targets `build/study/ihp-sg13g2_combined_40f/table.md`, `_50f`, `_60f` and `_80f`, run with `make -j3` on the working tree before commit on 2026-12-22. Each unit took 7 to 8 minutes on one core with three running at a time. The same session re-ran `build/study/combined_20f`, which reproduced the sky130A table above row for row.

Each cell gives the failing dies of the clamped mapping, then the worst DNL and INL in LSB over the 30 dies. No die has a missing code or a reversal at any unit.

| C_PB/C_LS (%) | frac(Q) | 40 fF | 50 fF | 60 fF | 80 fF |
|---:|---:|---:|---:|---:|---:|
| 1.3 | 0.008 | 0 (0.79, 1.08) | 0 (0.73, 1.04) | 0 (0.70, 1.00) | 0 (0.63, 0.93) |
| 1.5 | 0.056 | 0 (0.84, 1.05) | 0 (0.79, 0.99) | 0 (0.74, 0.94) | 0 (0.70, 0.88) |
| 1.7 | 0.103 | 1 (0.91, 1.10) | 0 (0.84, 1.03) | 0 (0.81, 0.90) | 0 (0.76, 0.85) |
| 1.9 | 0.151 | 1 (0.93, 1.06) | 0 (0.88, 1.02) | 0 (0.84, 0.96) | 0 (0.79, 0.89) |
| 2.1 | 0.198 | 0 (0.75, 1.12) | 0 (0.69, 0.98) | 0 (0.65, 0.93) | 0 (0.60, 0.87) |
| 2.3 | 0.245 | 0 (0.72, 1.08) | 0 (0.67, 1.02) | 0 (0.62, 0.98) | 0 (0.57, 0.91) |
| 2.5 | 0.293 | 0 (0.69, 1.21) | 0 (0.64, 0.99) | 0 (0.60, 0.95) | 0 (0.54, 0.88) |
| 2.7 | 0.340 | 0 (0.67, 1.17) | 0 (0.61, 1.11) | 0 (0.57, 1.07) | 0 (0.51, 1.00) |
| 2.9 | 0.388 | 0 (0.62, 1.24) | 0 (0.58, 1.08) | 0 (0.54, 1.02) | 0 (0.48, 0.96) |
| 3.1 | 0.435 | 0 (0.60, 1.22) | 0 (0.55, 1.15) | 0 (0.51, 1.11) | 0 (0.46, 1.04) |
| 3.3 | 0.482 | 0 (0.57, 1.17) | 0 (0.53, 1.10) | 0 (0.48, 1.06) | 0 (0.43, 0.99) |
| 3.5 | 0.530 | 0 (0.54, 1.14) | 0 (0.50, 1.07) | 0 (0.46, 1.02) | 0 (0.40, 0.97) |
| 3.7 | 0.577 | 0 (0.51, 1.10) | 0 (0.47, 1.05) | 0 (0.43, 0.99) | 0 (0.39, 0.94) |
| 3.9 | 0.625 | 0 (0.52, 1.06) | 0 (0.45, 1.00) | 0 (0.40, 0.96) | 0 (0.39, 0.89) |
| 4.1 | 0.672 | 0 (0.58, 1.02) | 0 (0.51, 0.97) | 0 (0.45, 0.93) | 0 (0.39, 0.75) |
| 4.3 | 0.719 | 0 (0.63, 0.99) | 0 (0.56, 0.93) | 0 (0.49, 0.88) | 0 (0.42, 0.81) |
| 4.5 | 0.767 | 0 (0.70, 0.96) | 0 (0.62, 0.89) | 0 (0.56, 0.85) | 0 (0.48, 0.79) |
| 4.7 | 0.814 | 0 (0.76, 0.92) | 0 (0.67, 0.87) | 0 (0.62, 0.82) | 0 (0.53, 0.77) |
| 4.9 | 0.862 | 0 (0.80, 0.89) | 0 (0.73, 0.85) | 0 (0.67, 0.81) | 0 (0.59, 0.77) |
| 5.1 | 0.909 | 0 (0.87, 0.88) | 0 (0.78, 0.84) | 0 (0.73, 0.80) | 0 (0.65, 0.76) |
| 5.3 | 0.956 | 1 (0.92, 0.88) | 0 (0.84, 0.82) | 0 (0.78, 0.79) | 0 (0.70, 0.75) |
| 5.5 | 0.004 | 0 (0.74, 1.13) | 0 (0.69, 1.06) | 0 (0.66, 1.02) | 0 (0.76, 0.75) |

Over the 660 dies of each unit, the other variants give the failing dies and then the worst DNL and INL in LSB.

| unit | clamped | plain | 12-bit output | integer S_m | default S_m | per-bit |
|---|---|---|---|---|---|---|
| 40 fF | 3 (0.93, 1.24) | 208 (1.00, 1.42) | 660 (2.04, 2.72) | 15 (1.09, 1.27) | 3 (1.04, 1.13) | 0 (0.71, 0.67) |
| 50 fF | 0 (0.88, 1.15) | 199 (1.00, 1.35) | 660 (1.96, 2.52) | 11 (1.07, 1.22) | 1 (0.95, 1.08) | 0 (0.69, 0.67) |
| 60 fF | 0 (0.84, 1.11) | 188 (1.00, 1.26) | 660 (1.76, 2.43) | 7 (1.01, 1.17) | 0 (0.90, 1.02) | 0 (0.67, 0.68) |
| 80 fF | 0 (0.79, 1.04) | 176 (1.00, 1.19) | 660 (1.71, 2.30) | 4 (0.97, 1.10) | 0 (0.81, 0.96) | 0 (0.78, 0.66) |

### Passing band

| unit | frac(Q) where all 30 dies pass | worst DNL / INL in the band | worst DNL / INL outside it |
|---|---|---|---|
| 40 fF | 0.198 to 0.909 | 0.87 / 1.24 LSB | 0.93 / 1.13 LSB |
| 50 fF | whole period | 0.88 / 1.15 LSB | |
| 60 fF | whole period | 0.84 / 1.11 LSB | |
| 80 fF | whole period | 0.79 / 1.04 LSB | |

At 40 fF three dies fail, one each at frac(Q) 0.103, 0.151 and 0.956, each by a DNL of 0.91 to 0.93 LSB. The points from 0.004 to 0.056 pass again, but the band that holds the operating region runs from 0.198 to 0.909, with its middle at 0.55. This is wider than the plan's 0.58 to 0.82 for the same unit, as the sky130A band was wider than the plan's. From 50 fF up every die passes at every point, so the pass band no longer fixes frac(Q). The worst DNL then has its minimum between frac(Q) 0.58 and 0.67 at every unit, and from 0.53 to 0.72 the 60 fF unit keeps the worst DNL at 0.40 to 0.49 LSB and the worst INL at 0.88 to 1.02 LSB.

### The choice

The results support the 60 fF unit. It meets every row on all 660 dies with a worst DNL of 0.84 LSB, the same margin as the sky130A 20 fF unit (0.83 LSB at 0.149% sigma), and the stored default S_m also passes every die at this unit. The 50 fF unit passes too, but its worst die reaches 0.88 LSB at frac(Q) 0.151 and the default S_m fails one die. The 80 fF unit lowers the worst DNL only to 0.79 LSB for a third more area. The 40 fF unit fails dies inside one period, so frac(Q) would have to be held in its band over every corner and sample.

With the 60 fF unit, frac(Q) should be set near 0.625 at the typical corner, the middle of the region from 0.53 to 0.72 where the worst DNL is lowest. Ca is not chosen here, because it must be set from the extracted C_PB/C_LS of the ihp-sg13g2 layout, as it was on sky130A.

### Ca on ihp-sg13g2

The first extraction of the 60 fF DAC, drawn at alpha 1.3, gave a margin of 1.1472 at tt with C_PB/C_LS of 14.4%, so Q = 32 / 1.1472 = 27.89 and frac(Q) 0.89. Q follows 32 divided by the margin, and the margin follows the drawn alpha, so alpha 1.3 x 1.1584 / 1.1472 = 1.313 moves Q to 27.63, frac(Q) 0.63. The DAC drawn at alpha 1.313 (Ca 81.3 fF, 4.13 x 12.91 um) measures frac(Q) 0.634 at tt, 0.429 at ss_hot, 0.406 at ss_cold and 0.567 at ff_hot, and 0.536 to 0.705 over the 30 samples (section on the linearity bench). With the mid-supply gates at 0.25 um, the gate at B shrank from 227 fF to 37 fF and C_PB/C_LS fell from 14.4% to 3.65%, so at alpha 1.313 the margin rose to 1.2846 and Q fell to 24.91, frac(Q) 0.91 (a trial DAC, `signoff sim` of the `linearity` bench), where one of the 30 mismatch samples gave a DNL of 0.968 LSB. By the same rule, alpha 1.313 x 1.2995 / 1.2846 = 1.328 moves Q to 24.63, and the DAC drawn at alpha 1.328 measures frac(Q) 0.647 at tt, 0.626 at ss_hot, 0.624 at ss_cold and 0.650 at ff_hot, and 0.600 to 0.716 over the 30 samples (CI run of commit 06e47ad). The default S_m of the trim ROM is that run's 50.000 at tt (word 0x6400), and its trim word is 1.328 in Q1.7 (0xAA). `designs/reference.tcl` held the 60 fF unit and alpha 1.328 for ihp-sg13g2 until the sweep of frac(Q) on 400 extracted dies (section The carry's window and frac(Q)) set alpha 1.339, frac(Q) 0.460 at tt, where the default S_m is 49.630859 (word 0x6343) and the trim word 0xAB.

