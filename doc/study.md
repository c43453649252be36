# alocap study

## Switch sizing at the cold corner

The bottom-plate switches and the top-plate gates of the bridge DAC are sized from on-resistance measured at ss and 1.62 V. `alo::dac::switch_sizes` and `alo::dac::top_switch_sizes` read the measured R x W products from the `switch` key of the kit file and scale them by the unit capacitance, so when the models change you re-run the deck below and update that key. The `vin`, `vcm` and top-plate gates are LVT transmission gates (`sky130_fd_pr__nfet_01v8_lvt` at L 0.15 um with `sky130_fd_pr__pfet_01v8_lvt` at L 0.35 um). The `vrefp` and `vrefn` switches are a standard-Vt PMOS and NMOS at L 0.15 um.

### On-resistance

`benches/switch_ron.spice` holds each 1 um device 1 mV across, with both terminals at the channel voltage, and sweeps that voltage from 0 to VDD in 10 mV steps at -40 C and at 125 C. On sky130A it uses the `ss` section of `libs.tech/combined/sky130.lib.spice`, the model set that sign-off simulates, with the kit's `spinit` (`ngbehavior=hsa`, as in sign-off). `benches/switch_ron.tcl` writes the kit's part of the deck (models, devices, supply) from the kit file and runs it in a folder of its own:

```
tclsh benches/switch_ron.tcl sky130A        # or ihp-sg13g2; runs in build/KIT/switch_ron
```

It prints the figures below and writes the whole sweep to `switch_ron_c-40` and `switch_ron_c125` in its run folder.

| device | channel voltage | R x W at -40 C | R x W at 125 C |
|---|---|---|---|
| LVT transmission gate | worst from 0 to VDD | 28.1 kohm um (at 0.86 V) | 13.6 kohm um (at 0.97 V) |
| LVT transmission gate | 0.81 V (`vcm`) | 22.2 kohm um | 8.35 kohm um |
| standard-Vt transmission gate, L 0.15 um | worst from 0 to VDD | 1.27 Mohm um (at 0.88 V) | 22.9 kohm um (at 0.86 V) |
| `vrefp` PMOS, gate at 0 | source at 1.62 V | 4.73 kohm um | 4.57 kohm um |
| `vrefn` NMOS, gate at VDD | source at 0 | 831 ohm um | 1.38 kohm um |

`tests/switch_ron.test` checks the LVT figure by a second simulation. It settles a 1 pF load through ten 1 um LVT gates in parallel, from 0.85 V to 0.87 V at -40 C, and takes R x W from the time constant. That run gave 28.0 kohm um against the 28.1 kohm um of the sweep.

At the cold corner the standard-Vt gate is 45 times worse than the LVT pair near mid-supply, which is why the LVT devices are used. The cold corner binds the gates, and the `vrefp` PMOS is 3.5% worse cold than hot. The `vrefn` NMOS is bound by the hot corner. The sizing uses the worst of the two temperatures for each device, and the worst channel voltage for the gates.

Note that the `vrefp` figure assumes the reference equals VDD. With `vrefp` at 1.2 V the PMOS reads 15.2 kohm um at -40 C (same deck, `switch_ron_c-40`), so the `vrefp` width must be recomputed if the reference is taken below the supply.

### Sizing rule

During a DAC step, the switching bit's bottom plate is pulled to the reference through its own switch while the rest of the array holds X through its `vcm` gates. Every switch is sized per unit, so a bit of weight k in the 64-unit array sees a time constant

    tau_k = C (R_ref (64 - k) + R_vcm k) / 64

where C is the unit and R_ref and R_vcm are the resistances of one unit's worth of switch. For the MSB step this is the 640 fF bit in series with the other 640 fF, about 320 fF, through both switches. The reference switches and the `vcm` gates are given the same per-unit resistance R_u, so every bit, the MSB step included, settles with tau = R_u C. Settling to 0.5 LSB at 11 bits takes ln(4096) = 8.3 time constants. With a margin of 1.5 on the 5 ns settle row, R_u C must stay below 0.40 ns, which is 20 kohm for a 20 fF unit.

While sampling, each bottom plate follows `vin` through its gate and X is held at `vcm` by the top-plate gate, so tau = R_vin C + R_top N C for a node that carries N units. The sample time is 20 ns, and with the same 8.3 time constants and margin of 1.5, tau must stay below 1.60 ns. A quarter of that is given to the `vin` gates and the rest to the top-plate gate. This split keeps the top-plate gate small, because its junction capacitance loads X and, at B, adds to C_PB, while the junctions of the `vin` gates sit on the bottom plates and only load the input.

An error left at B reaches X reduced by about Ca/(Ca + 64 C), which is 0.021 at alpha 1.3. Pass the units at B and that factor as the fourth argument of `top_switch_sizes`, so the gate at B is sized for ln(4096 x 0.021) = 4.5 time constants instead of 8.3.

The per-unit widths for a 20 fF unit are listed below. They scale with the unit capacitance.

| switch | R x W used | per-unit width |
|---|---|---|
| `vin_n`, `vin_p` | 28.1 kohm um (-40 C) | 1.40 um each |
| `vcm_n`, `vcm_p` | 28.1 kohm um (-40 C) | 1.40 um each |
| `vrefp` | 4.73 kohm um (-40 C) | 0.236 um |
| `vrefn` | 1.38 kohm um (125 C) | 0.069 um |

A bit's width is the per-unit width times its weight, raised to the kit minimum of 0.42 um and split into fingers of at most 4 um, each rounded up to 0.01 um. The reference switches are then widened for the plate's own load (next section). The widths below are fingers x width per finger, for both devices of a gate.

| switch | weight 1 | weight 32 |
|---|---|---|
| `vin_n`, `vin_p` | 1 x 1.41 um | 12 x 3.74 um |
| `vcm_n`, `vcm_p` | 1 x 1.41 um | 12 x 3.74 um |
| `vrefp` | 1 x 1.01 um | 4 x 3.63 um |
| `vrefn` | 1 x 0.42 um | 2 x 2.12 um |
| top-plate gate at X (64 units) | 8 x 3.74 um | |
| top-plate gate at B (33.3 units, factor 0.021) | 2 x 3.60 um | |

With these widths, the worst R x W and bit 10's plate load, `tests/sizing.test` gives a MSB-step time constant of 0.40 ns (0.5 LSB after 3.3 ns) and a sampling time constant at X of 1.60 ns (0.5 LSB after 13.3 ns). These are estimates from the small-signal resistance. The binding figure is `convert.msb_settle_ns` on the extracted DAC at every corner, which also sees the wiring resistance and the control edges.

### Plate load

Each bottom plate carries, besides its MIM, the junctions and overlap of the six switch devices on it, the wiring of their fingers and the route to the array. This load, k times the bit's MIM, swings with the plate through its reference switch, so the MSB step's time constant is tau_ref (1/2 + k) + tau_vcm / 2 (section Settling against the hand figure). `alo::dac::plate_sizing` therefore widens each bit's `vrefp` and `vrefn` by 1 + 2k, which gives the reference switch back its half of the 0.40 ns. The `vin` and `vcm` gates keep their widths. A held plate's own load also takes part of the kick that the step couples through X, so the `vcm` gates do not see the plate load as the stepped plate's reference switch does, and on the bench the step at ss_cold, where those gates are weakest, settles within 0.3 ns of tt on both kits (section Conversion bench).

k is computed from the widths that the bit draws, with two figures of the kit's `switch plate` entry: a load per um of switch width on the plate (junction, overlap and finger wiring) and a fixed load for the route. `check/plate_load.py` fitted both to the eleven plates of the extracted DAC at tt, from the CI run of commit adb96ee. The reference switches add to the load they are sized for, so the sizing starts from k = 0 and repeats until the drawn devices stop changing, which takes two or three passes.

| kit | load per um of switch width | route | k of bit 10 sized | k of bit 5 sized |
|---|---|---|---|---|
| sky130A | 1.37 fF | 23 fF | 0.460 | 1.634 |
| ihp-sg13g2 | 0.96 fF | 59 fF | 1.828 | 2.798 |

The fit follows the extracted plates within 16% on sky130A and 11% on ihp-sg13g2, and the small bits carry the most, because the route does not shrink with the weight. `tests/sizing.test` compares bit 10's k and `vrefp` width with a hand calculation on each kit, and checks that a k of 1.6 widens both reference switches 4.2 times against a k of 0.

### Switches on ihp-sg13g2

The kit has no low-Vt device, so the `vin`, `vcm` and top-plate gates are `sg13_lv_nmos` and `sg13_lv_pmos` at L 0.13 um, widened to meet the same time constants at the cold corner. A boosted gate was not chosen. It needs a bootstrap capacitor and several switches for each of the 24 gates, and a gate taken to vcm + VDD (1.98 V at ff_hot) sees that voltage against a plate that sits at `vrefn` or at a low input, which is above the rating of the lv devices. The same deck gives, at `mos_ss` and 1.08 V (`tclsh benches/switch_ron.tcl ihp-sg13g2`):

| device | R x W at -40 C | R x W at 125 C |
|---|---|---|
| transmission gate, worst from 0 to VDD | 183 kohm um (at 0.55 V) | 17.1 kohm um |
| `vrefp` PMOS, source at 1.08 V | 2.41 kohm um | 2.79 kohm um |
| `vrefn` NMOS, source at 0 | 851 ohm um | 1.07 kohm um |

At tt, 1.2 V and 27 C the gate reads 7.93 kohm um, so the cold corner is 23 times worse than tt, against 3.4 times on sky130A's LVT pair. `tests/switch_ron.test` checks the cold figure of each kit by settling a 1 pF load through a 10 um gate, which gave 184.6 kohm um on ihp-sg13g2.

With the 60 fF unit the same sizing rule gives 27.4 um of each gate device per unit, against 1.40 um on sky130A, and 0.42 um and 0.16 um for the reference switches, which the plate load then widens 4.7 times on bit 10 and 6.6 times on the one-unit bits. The fingers are allowed up to 16 um on this kit, which keeps every NMOS within 20 um of the substrate tie (LU.b) and halves the device count against 4 um fingers.

| switch | weight 1 | weight 32 |
|---|---|---|
| `vin_n`, `vin_p`, `vcm_n`, `vcm_p` | 2 x 13.70 um | 55 x 15.95 um |
| `vrefp` | 1 x 2.76 um (0.48 um for the MIM alone) | 4 x 15.57 um (1 x 13.37 um) |
| `vrefn` | 1 x 1.06 um (0.48 um) | 2 x 11.94 um (1 x 5.13 um) |
| top-plate gate at X (64 units) | 37 x 15.80 um | |
| top-plate gate at B (33.4 units, factor 0.021) | 9 x 15.61 um | |

The wide gate at B is what the choice costs. `benches/junction.tcl` holds the top-plate cell in conversion (both gates off, X and B at vcm) and reads the small-signal capacitance at each node:

| kit | corner | at B | share of C_LS | at X |
|---|---|---|---|---|
| sky130A | tt | 3.7 fF | 0.58% | 15.4 fF |
| ihp-sg13g2 | tt | 227 fF | 11.8% | 946 fF |
| ihp-sg13g2 | ss_cold | 233 fF | 12.1% | 969 fF |
| ihp-sg13g2 | ss_hot | 238 fF | 12.4% | 988 fF |
| ihp-sg13g2 | ff_hot | 223 fF | 11.6% | 927 fF |

On ihp-sg13g2 about 62% of it is gate-drain overlap and 38% drain junction. The generated netlist carries no drain areas, so the model takes one unshared drain per finger, and the figure is 35 fF above the 192 fF (10.0% of C_LS) that the drawn, shared drains give at tt. `tests/junction.test` compares the tt figure with a calculation from the PSP junction and overlap parameters for the same geometry (254 fF, 11% above the simulation, within the test's 30% tolerance that still rejects a factor of 2). The sky130A figure holds only the overlap, because the sky130 models take zero drain area when none is given; with the drawn areas it reads 5.2 fF. The extracted DAC, which carries the drawn areas and the wiring, has C_PB/C_LS of 14.4% at tt on ihp-sg13g2 against 3.9% on sky130A (section on the linearity bench).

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

C_PB/C_LS and alpha come from the changes of X and B across the flips, each scaled by the measured swing of its bottom plate.

X and B float through the flips, so any leakage onto them adds to every step. The bench reads X and B at the end of a settled state with every plate at `vcm` before the first bit and again after the last, and removes their drift over one state from each step and from the carry step. On sky130A the drift is under 1.4 uV a state at every corner. On ihp-sg13g2 at 125 C it is 88 uV (ss_hot) and 144 uV (ff_hot) at X, about a third of the smallest step, because the junctions of the widened top-plate gate leak into X. Without the correction the ff_hot run on ihp-sg13g2 gave a DNL of 1.93 LSB and a carry step error of 1.87 LSB.

The bench runs at reltol 1e-4. Against 1e-5 it halved the run on ihp-sg13g2 and took 42% off on sky130A (32 s against 56 s of CPU for one tt run, on one core while CI used two others), and moved no weight by more than 0.005 LSB at any corner of either kit. The figures derived from the weights move further, because S_m is quantised and the carry prediction sums six weights: the carry step error moved by up to 0.04 LSB (ihp-sg13g2, ss_hot) and the DNL by up to 0.014 LSB.

The figures below come from the CI run of commit ee76036 on eight cores (`signoff run signoff/alocap_sky130A.toml`, 20 fF unit, alpha 1.27, `parasitics = "rc"`), with each bit's reference switches sized for its plate load. Against the CI run of commit adb96ee, before that change, the margin moved by at most 0.0006 and the DNL, INL and carry step error at tt, ss_hot and ss_cold by at most 0.07 LSB, while at ff_hot the DNL rose from 0.470 to 0.735 LSB, the INL from 1.073 to 1.408 LSB and the carry step error from 0.154 to 0.191 LSB. With the wider reference switches, which hold the plates nearer `vrefp` against the off gates' leakage, the ff_hot weights come 0.3 to 0.5% closer to their tt values, and the DNL there follows from the pattern that is left, which was not broken down further. The bench of commit 1bc1235, which brought the drift correction, the merged states and reltol 1e-4, gave the same DNL as that of commit f5537ca at every corner.

| corner | margin | C_PB/C_LS | alpha | frac(Q) | S_m | missing codes | DNL | INL | reversals | carry step error | headroom of B |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.2477 | 3.92% | 1.306 | 0.647 | 52.000 | 0 | 0.400 LSB | 1.046 LSB | 0 | 0.078 LSB | 0.452 V |
| ss_hot | 1.2485 | 3.39% | 1.301 | 0.631 | 52.000 | 0 | 0.387 LSB | 0.990 LSB | 0 | 0.091 LSB | 0.405 V |
| ss_cold | 1.2485 | 3.38% | 1.301 | 0.630 | 52.000 | 0 | 0.387 LSB | 0.976 LSB | 0 | 0.081 LSB | 0.400 V |
| ff_hot | 1.2484 | 4.56% | 1.314 | 0.633 | 52.000 | 0 | 0.735 LSB | 1.408 LSB | 0 | 0.191 LSB | 0.499 V |

Over the 30 mismatch samples at tt, no code is missing and the output never steps back. The largest DNL is 0.763 LSB (mean 0.464) and the largest INL 1.331 LSB (mean 1.078). frac(Q) runs from 0.589 to 0.698 and the die's S_m from 51.88 to 52.00. The margin has a mean of 1.2476 and a sigma of 0.0013, so the mean minus 3 sigma is 1.2435, and the carry step error stays between 0.070 and 0.089 LSB.

### The DAC on ihp-sg13g2

The same bench on the extracted ihp-sg13g2 DAC (60 fF unit, alpha 1.313) gives the figures below, from the same CI run of commit ee76036 (`signoff run signoff/alocap_ihp-sg13g2.toml`). Against the CI run of commit adb96ee the margin moved by at most 0.0009, the DNL by at most 0.028 LSB and the INL by at most 0.028 LSB, and the carry step error rose by 0.006 to 0.091 LSB, the most at ss_hot (0.036 to 0.127 LSB).

| corner | margin | C_PB/C_LS | alpha | frac(Q) | S_m | missing codes | DNL | INL | reversals | carry step error | headroom of B |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.1579 | 14.43% | 1.332 | 0.636 | 56.000 | 0 | 0.429 LSB | 0.909 LSB | 0 | 0.102 LSB | 0.331 V |
| ss_hot | 1.1667 | 13.43% | 1.330 | 0.428 | 55.770 | 0 | 0.429 LSB | 0.894 LSB | 0 | 0.127 LSB | 0.293 V |
| ss_cold | 1.1675 | 13.31% | 1.330 | 0.408 | 55.760 | 0 | 0.443 LSB | 0.908 LSB | 0 | 0.076 LSB | 0.288 V |
| ff_hot | 1.1600 | 15.77% | 1.341 | 0.586 | 56.000 | 0 | 0.582 LSB | 1.181 LSB | 0 | 0.421 LSB | 0.353 V |

Over the 30 mismatch samples at tt, no code is missing and the output never steps back. The largest DNL is 0.763 LSB (mean 0.505) and the largest INL 1.452 LSB (mean 0.939). frac(Q) runs from 0.565 to 0.721. The margin has a mean of 1.1578 and a sigma of 0.0015, so the mean minus 3 sigma is 1.1534. Every linearity row is met on this kit but the own row `carry_step` at ff_hot (section on the carry codes below).

The measured alpha is 1.33 to 1.34 against the drawn 1.313, because the wiring of Ca and the route of B add to Ca's share. C_PB/C_LS moves from 13.3% cold to 15.8% at ff_hot, with the junctions of the gate at B, so frac(Q) runs from 0.41 to 0.64 over the corners. At the 60 fF unit the study passes every die over the whole period of Q, so this spread costs no row.

A run of the bench takes 17 s of ngspice and 0.4 s of post script on one core at every corner (tt, ss_cold and ff_hot, each alone on one core of the 8-core machine). The transient lets its step size follow the truncation error through the quiet settling, because a 2 ns ceiling gave the same weights within 0.001 LSB as a 200 ps one and saved 30%.

C_PB/C_LS is about twice the 1.5 to 2% that the plan expected. In an extraction of the LSB array alone, its top plate has 13.8 fF to `vss` (2.2% of C_LS), from the fringe of the top plates to the shield and the dummy ring and from the metal4 straps. The top-plate gate at B adds its junctions, and the metal4 route from the LSB array to that gate adds the rest. Narrowing the array's straps from 1.0 um to 0.4 um took only 1.4 fF off in a trial extraction, so the straps were left as drawn. C_PB/C_LS is highest at ff_hot, where the kit's low capacitor corner makes the MIM units about 6% smaller while the wiring stays. Ca is set from these extracted figures through frac(Q), in the section on choosing Ca below.

### Coupling of the one-unit MSB bit

The extracted weight of bit 5, the MSB array's one-unit bit, was 1.6% above the mean MSB unit at alpha 1.3. Its bottom-plate net had 1.32 fF of coupling to X against 0.99 fF a unit for bits 10 to 8, because its jog to the switch ran on the highest jog level, 0.5 um below the metal4 route of X, for about 45 um. The jog levels now put the smallest bit lowest, which took the coupling to 1.14 fF. In the run above, bits 5, 6 and 7 are 0.70%, 0.24% and 0.15% above the mean unit and bits 10 to 8 within 0.05%. The HBRM window straddles a carry of bit 5, so its S_m measures twice bit 5's weight rather than the segment pitch, and the excess that is left (0.18 raw codes) raises S_m by about 0.35 raw codes. A vss shield on metal3 under the route of X would take most of the rest and add a few fF at X, and it is not drawn yet.

### Weights that describe the converter

The own row `carry_step` compares the measured step from M = 31 to M = 32 (both at L = 32) with the step that the eleven weights predict, 2 (w10 - w9 - w8 - w7 - w6 - w5), in output codes of D (one 32nd of two MSB-unit steps). The bound is 0.25 LSB. Three ways of measuring the weights were run on the extracted DAC.

| weights measured as | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| single steps from `vcm` to `vrefp`, 5 ns to settle (the first bench) | 0.30 LSB | | | |
| single steps from `vcm` to `vrefp`, 20 ns to settle | 0.085 LSB | 0.058 LSB | 0.053 LSB | 0.515 LSB |
| flips from `vrefn` to `vrefp`, 15 ns to settle (the bench now) | 0.084 LSB | 0.086 LSB | 0.070 LSB | 0.142 LSB |

The first row was run at tt on the DAC at alpha 1.3 before the jog change, and the second on the same DAC with the jog change, by `signoff sim` at each corner. The bits of weight 2 and 4 settle with a time constant near 0.8 ns at tt, because the per-unit sizing of their reference switches does not cover the fixed load of their routes and minimum-size legs. After 5 ns bit 6 was still 0.36% short, which left its weight 0.1 LSB low. At ss_cold 10 ns of settling left bit 6 short by 0.02 LSB, and 15 ns held every weight within 0.001 LSB of 25 ns.

At ff_hot a single step does not describe the converter. There the plates that go to `vrefp` settle 1.15 to 1.68% short of it, held back by the leakage of the off LVT `vin` and `vcm` gates against the `vrefp` PMOS, while the plates that go to `vrefn` come within 0.1% of it. The shortfall differs from bit to bit (1.15% on the one-unit bits with their minimum-size switches, 1.68% on bits 6 and 7), so the steps to `vrefp` alone mispredicted the carry by 0.36 LSB. A flip from `vrefn` to `vrefp` carries both shortfalls, as a decision does, and met the bound at every corner. Note that this leakage depends on the input, because the off `vin` gate connects each plate to `vin`. The `linearity` bench samples mid-scale only. The `convert` bench converts inputs from 0 to full scale at every corner and its codes rise with the input at ff_hot as well (section Conversion bench), but it does not measure this error against the weights.

### Carry codes on ihp-sg13g2

On ihp-sg13g2 the carry step error is 0.102 LSB at tt, 0.127 at ss_hot and 0.076 at ss_cold, but 0.421 LSB at ff_hot, over the 0.25 LSB bound (CI run of commit ee76036). The row stands in `signoff/pending` with that figure. The first three attempts were recorded at ff_hot on the extracted DAC at alpha 1.313 and reltol 1e-5, and the fourth, with each bit's reference switches sized for its plate load, is the CI run.

| attempt | carry step error at ff_hot |
|---|---|
| flips without a drift correction | 1.87 LSB |
| drift of X and B read in the states with every plate at `vcm` and removed from each step (the bench now) | 0.390 LSB |
| drift read separately in the last 5 ns of each MSB bit's `vrefp` state, where X sits 6 to 247 mV above `vcm` | about 0.38 LSB (computed from a probe run's drift figures) |
| reference switches widened by 1 + 2k for each bit's plate load (the design now, reltol 1e-4) | 0.421 LSB |
| as the fourth, with the `vin` and `vcm` gates at 0.6 of their width and the reference switches 3 times wider (a variant, `signoff sim` at ff_hot) | 0.253 LSB |

The probe of the third attempt showed that the drift does depend on the level of X (88 uV a state at 0.91 V against 144 uV at `vcm`), but the MSB weights' changes cancel in the carry prediction to 4 uV, so a level-dependent correction is not worth a bench change. The remaining 0.19 mV at X (0.39 LSB) is therefore not drift. Two more probes on copies of the ff_hot netlist of the CI run of commit 0e449e9 tell how much the widened top-plate gates add:

| probe at ff_hot | drift of X a state | C_PB/C_LS | carry step error |
|---|---|---|---|
| extracted DAC as drawn | 144 uV | 15.8% | 0.389 LSB |
| 30 of the 37 fingers of each device of the gate at X removed | 32 uV | 15.8% | 0.296 LSB |
| 7 of the 9 fingers of each device of the gate at B removed | 143 uV | 8.8% | 0.388 LSB |

The gate at X accounts for about 0.1 LSB of the error, and the gate at B, which sets 7% of C_PB/C_LS at this corner, for none of it. The stronger reference switches of the fourth attempt did not help (0.421 against 0.394 LSB in the CI run of commit adb96ee), while the narrower `vin` and `vcm` gates of the variant took off 0.17 LSB. Most of the rest therefore follows the width of those gates, which carry most of each plate's load and leak most at 125 C. The variant misses the bound by 0.003 LSB, and it is not the design now for the reason given in the section Settling on ihp-sg13g2. Note that the converter decides on charge at X = `vcm`, where the carry codes are taken, so at this corner the carry codes describe the converter better than the flips.

## Conversion bench

The `convert` bench converts on the extracted DAC as the converter will: it samples, returns the plates to `vcm`, and takes the 12 decisions with an ideal comparator, which is the bench's control script. The transient pauses at each decision, the script reads X against `vcm` and writes the bit's reference edge into the future of its source, and the run goes on. Three inputs are converted (0, 6/7 and full scale), each in 102 ns (a 20 ns sample, 6 ns a decision and 15 ns for the MSB step). A mid-supply input is sampled for 1 us first and again for 20 ns right after the full-scale conversion, for the acquisition figure. The energy of a conversion is taken from the start of its sample to the start of the next, so it holds the return of the plates and of X and B as well as the switching.

The figures below come from the CI run of commit ee76036 on eight cores (`signoff run` of each configuration, extracted DAC with `parasitics = "rc"`), with each bit's reference switches sized for its plate load. The figures before that change are from the CI run of commit adb96ee, whose bench converted eight inputs spread from 0 to full scale.

| kit | corner | MSB settling (to `vrefp`, to `vrefn`) | before | acquisition | before | energy a conversion (least to greatest) |
|---|---|---|---|---|---|---|
| sky130A | tt | 1.61 ns (1.61, 1.42) | 2.59 ns | 0.020 LSB | 0.018 LSB | 1.33 pJ (-0.05 to 2.71) |
| sky130A | ss_hot | 2.23 ns (2.19, 2.23) | 4.05 ns | 0.021 LSB | 0.017 LSB | 1.26 pJ (-0.07 to 2.51) |
| sky130A | ss_cold | 1.56 ns (1.49, 1.56) | 3.84 ns | 0.004 LSB | 0.006 LSB | 1.18 pJ (-0.11 to 2.51) |
| sky130A | ff_hot | 1.34 ns (1.24, 1.34) | 2.45 ns | 0.000 LSB | 0.001 LSB | 4.59 pJ (1.73 to 7.60) |
| ihp-sg13g2 | tt | 2.56 ns (2.56, 2.27) | 6.60 ns | 0.020 LSB | 0.041 LSB | 4.37 pJ (0.65 to 6.43) |
| ihp-sg13g2 | ss_hot | 3.44 ns (3.44, 2.69) | 9.60 ns | 0.072 LSB | 0.038 LSB | 3.66 pJ (0.45 to 5.57) |
| ihp-sg13g2 | ss_cold | 2.84 ns (2.84, 2.25) | 8.38 ns | 0.015 LSB | 0.014 LSB | 3.81 pJ (1.82 to 5.36) |
| ihp-sg13g2 | ff_hot | 2.48 ns (2.48, 2.13) | 5.60 ns | 0.458 LSB | 0.442 LSB | 6.24 pJ (4.26 to 7.55) |

The MSB now settles within 5 ns at every corner of both kits, the slowest being the step to `vrefp` at ss_hot on ihp-sg13g2 (3.44 ns). The extracted netlists are not the same from one CI run to the next, although the views are: the three runs of commits ee76036, ce4856d and 24d8397 gave ihp-sg13g2 netlists with 2,909, 2,916 and 2,909 capacitors, and one of the sky130A netlists also differed. Across those runs the ihp-sg13g2 figures moved by up to 0.03 ns in MSB settling, 0.047 LSB in acquisition at tt and 0.013 LSB at ff_hot (0.458 to 0.471 LSB), 0.16 pJ in energy, 0.028 LSB in DNL at ff_hot and 0.001 LSB in the carry step error, and the sky130A figures by at most 0.001. The acquisition at ff_hot therefore keeps less than 0.03 LSB of margin in some runs. The least energy is that of the conversion of 0 V, whose plates return charge into `vcm`, which counts against it. Over the same eight inputs as before, the energy at ss_hot on ihp-sg13g2 went from 4.16 to 4.28 pJ with the wider reference switches (the eight-input bench run on the new DAC, section Running the bench). The energy at ff_hot is 3.5 times that at tt on sky130A and 1.4 times on ihp-sg13g2. At 125 C the off gates leak from `vrefp` into `vcm` and `vrefn` through every conversion, and on sky130A the `linearity` bench sees the same leakage hold the plates 1.15 to 1.68% short of `vrefp`.

### Settling against the hand figure

The sizing gives the switches of every bit the same R C per unit of MIM, so the MSB step is one pole. The stepped plate charges through its reference switch while X drives the other plates, which their `vcm` gates hold, so tau = tau_ref (1/2 + k) + tau_vcm / 2, and X is within 0.5 LSB after tau ln 1024. tau_ref and tau_vcm are the kit's R x W at the corner's temperature over bit 10's drawn width per unit, times the unit. k is bit 10's own load over its MIM at the corner, from `check/plate_load.py` on the same CI run's netlist. `tclsh benches/convert_hand.tcl KIT UNIT ALPHA CPB_RATIO SUPPLY K` prints the figures.

| kit | corner | k (bit 10) | hand, k = 0 | hand, with k | bench | before: hand with k, bench |
|---|---|---|---|---|---|---|
| sky130A | ss_cold | 0.33 | 2.11 ns | 2.59 ns | 1.56 ns | 3.72 ns, 3.84 ns |
| sky130A | ss_hot | 0.33 | 1.39 ns | 1.87 ns | 2.23 ns | 3.01 ns, 4.05 ns |
| ihp-sg13g2 | ss_cold | 1.57 | 1.65 ns | 2.45 ns | 2.84 ns | 6.33 ns, 8.38 ns |
| ihp-sg13g2 | ss_hot | 1.58 | 0.43 ns | 1.37 ns | 3.44 ns | 5.88 ns, 9.59 ns |

With the reference switches widened, the hand figure with the plate load is within 16% of the bench at ss_cold on ihp-sg13g2 and 19% at ss_hot on sky130A. At ss_cold on sky130A the bench is 40% faster than the hand figure, which gives the held plates' `vcm` gates half of the time constant at their worst R x W from 0 to VDD (28.1 kohm um, against 22.2 kohm um at `vcm`). A held plate's own load also takes part of the kick that the step couples through X, which the one-pole figure does not hold. At ss_hot on ihp-sg13g2 the bench is 2.5 times slower. The same run on a netlist extracted with capacitance only gave 1.96 ns (`signoff sim` of the `convert` bench at ss_hot, `parasitics = "c"`), so 1.5 ns of the step is the wiring resistance of the reference rails and of the plates' routes, which the 45 ohm of bit 10's `vrefp` switch at 125 C meets in series with the 4 pF of plate load and MIM that it charges. The metal is at its high resistance corner and 125 C there. That wiring is what limits the step on ihp-sg13g2 now, and wider rails, not wider switches, would take the next nanosecond off.

### Settling on ihp-sg13g2

Each bottom plate of ihp-sg13g2 carries 1.7 to 2.7 times its MIM at tt (CI run of commit ee76036). On bit 10 that is 1307 fF of wiring and 1994 fF of junction and overlap against 1943 fF of MIM, and most of both come from the `vin` and `vcm` gates, widened to 27.4 um a device and unit for ss, 1.08 V and -40 C: their junctions and overlap, and the coupling between their drain and source fingers (485 fF to `vin` and as much to `vcm` on bit 10). The reference switches were sized for the MIM alone, so the step took 5.60 to 9.60 ns. They are now widened by 1 + 2k (section Plate load), 4.7 times on bit 10 and 6.6 times on the one-unit bits, and their own junctions added only 0.03 to 0.05 to each plate's k.

| bit | weight | k sized, sky130A | k extracted before, after | k sized, ihp-sg13g2 | k extracted before, after |
|---|---|---|---|---|---|
| 10 | 32 | 0.460 | 0.374, 0.380 | 1.828 | 1.673, 1.699 |
| 9 | 16 | 0.498 | 0.485, 0.491 | 1.859 | 1.800, 1.827 |
| 8 | 8 | 0.573 | 0.612, 0.620 | 1.922 | 1.903, 1.931 |
| 7 | 4 | 0.724 | 0.788, 0.805 | 2.047 | 2.222, 2.267 |
| 6 | 2 | 1.024 | 1.099, 1.122 | 2.297 | 2.501, 2.550 |
| 5 | 1 | 1.634 | 1.405, 1.433 | 2.798 | 2.675, 2.729 |
| 4 | 16 | 0.498 | 0.393, 0.399 | 1.859 | 1.678, 1.704 |
| 3 | 8 | 0.573 | 0.552, 0.559 | 1.922 | 1.843, 1.870 |
| 2 | 4 | 0.724 | 0.738, 0.752 | 2.047 | 2.122, 2.164 |
| 1 | 2 | 1.024 | 0.971, 0.989 | 2.297 | 2.193, 2.236 |
| 0 | 1 | 1.634 | 1.342, 1.365 | 2.798 | 2.537, 2.585 |

The extracted figures are at tt, before from the CI run of commit adb96ee and after from that of ee76036. The sized k is the fit's, taken over the nominal unit, which is up to 25% above a single extracted plate on sky130A and 10% off on ihp-sg13g2, but it gives the small bits the route's larger share.

Two other sizings were run first on copies of the ihp-sg13g2 DAC, with the eight-input bench (`signoff sim` of each corner):

| sizing | MSB settling tt, ss_hot, ss_cold, ff_hot | acquisition at ff_hot | energy at tt |
|---|---|---|---|
| reference switches 4.2 times wider on every bit (k = 1.6), gates as drawn | 2.65, 3.60, 3.02, 2.56 ns | 0.474 LSB | 5.10 pJ |
| `vin` and `vcm` gates at 0.6 of their width, reference switches 3 times wider | 2.52, 3.48, 2.80, 2.43 ns | 0.240 LSB | 3.78 pJ |

The narrower gates gave every figure better, because they carry most of the plate load, and at ff_hot they leak less onto the plates (section Acquisition at ff_hot on ihp-sg13g2). The `linearity` bench at ff_hot gave a carry step error of 0.253 LSB with them (section Carry codes on ihp-sg13g2). They were not kept, because they take the `vin` gate's time constant at the cold corner from 0.40 to 0.67 ns, so that its sum with the top-plate gate's 1.20 ns is 1.87 ns and the sizing rule's margin of 1.5 on the 20 ns sample falls to 1.29. Keeping the margin would need the top-plate gates 29% wider, which adds to C_PB and to the leakage into X. The measured acquisition with the narrower gates was 0.007 LSB at ss_cold, so the rule's margin is where the next change would start.

### Acquisition at ff_hot on ihp-sg13g2

The acquisition figure is 0.458 LSB at ff_hot against the 0.5 LSB row, and under 0.08 LSB at every other corner of both kits. A probe on a copy of the ff_hot run folder of the CI run of commit ee76036, with X, B, `bp[10]`, `bp[5]`, `bp[4]`, `bp[0]`, `vin` and `sample` saved, traced it. At the end of the 1 us sample and of the 20 ns sample, X, B and the four plates agree within 1 uV, so both inputs are acquired. The difference arises after the sample, in the long-sampled conversion that is the reference. There the input moves on to the next conversion's 0 V while the plates sit at `vcm`, and the off `vin` gates, with 0.66 V across them at 125 C, leak enough to hold the plates 0.33 mV below `vcm` through their `vcm` gates. At decision 1 that leaves X 0.224 mV (0.458 LSB) apart from the short sample, whose input stays at mid-supply. The same run with the input held until the reference's decision gave 0.006 LSB. This is a real error of the converter at 125 C, because the input moves while a conversion is on: the off `vin` gates' leakage offsets the held plates by up to half an LSB for a full-scale move. The bench is kept as it is, so the `acquire` row goes on bounding it. The `vin` and `vcm` gates at 0.6 of their width halved it (0.240 LSB, section Settling on ihp-sg13g2).

### Energy against the Vcm-based switching formula

The hand figure runs the same five inputs through the Vcm-based sequence on an ideal network: the units, Ca from the measured alpha, C_PB from the measured C_PB/C_LS and, where given, a capacitance from each plate to ground of k times its MIM. At each step the floating X and B keep their charge, and a source delivers its voltage times the charge that flows through it, so `vrefn` at 0 V delivers nothing and charge pushed back into `vcm` counts against it. The three conversions' mean is compared with the bench at tt, with k the plates' load over their MIM taken together (`check/plate_load.py`, CI run of commit ee76036).

| kit | k | formula, k = 0 | formula, with k | bench at tt |
|---|---|---|---|---|
| sky130A (alpha 1.306, C_PB/C_LS 3.92%) | 0.52 | 0.51 pJ | 1.31 pJ | 1.33 pJ |
| ihp-sg13g2 (alpha 1.332, C_PB/C_LS 14.4%) | 1.85 | 0.69 pJ | 4.46 pJ | 4.37 pJ |

The formula over the MIM alone is a factor of 2.6 (sky130A) and 6.3 (ihp-sg13g2) below the bench, because the bottom plates' own capacitance is charged from the references on every step. With that load the formula comes within 2% of the bench on both kits. The codes of the hand sequence are within 1 of the bench's for every input on sky130A and within 37 on ihp-sg13g2. The stretch rows (0.5 pJ on sky130A, 0.25 pJ on ihp-sg13g2) are missed, and the bottom plates' load is where the energy goes.

### Running the bench

A run takes 54 to 63 s of ngspice on sky130A and 79 to 98 s on ihp-sg13g2 in the CI run of commit ce4856d on two cores (from the deck's start to its waveform file), and 91 to 108 s on ihp-sg13g2 in that of commit ee76036 on eight cores, where more runs share the machine. The bench of eight conversions took 237 s on the new ihp-sg13g2 DAC at ss_hot, alone on one core, and gave the same MSB settling (3.461 ns) and acquisition (0.0487 LSB) as the three conversions there. In the eight-input runs of the variant with narrower gates, the slowest step up came at 5/7 to full scale and the slowest step down at 0 at every corner, and the three inputs kept reach the slowest of the eight within 0.006 ns. Of the run at ss_hot, 80 of the 114 s of analysis go to loading the 1,004 PSP transistors, for 9,340 Newton iterations over 2,867 time points (`rusage` in ngspice), and 27 s to factoring the matrix. On two cores the bench meets its 90 s budget on ihp-sg13g2 at tt, ss_hot and ff_hot (79 to 81 s) and misses it at ss_cold (98 s), and on eight cores it misses it at every corner, by up to 20%. The ways tried to take more off either saved nothing or moved the settling figure by more than the 0.05 ns the plan allows. Four conversions, the edges, trtol and Gear were tried at tt on the variant with narrower gates (section Settling on ihp-sg13g2), and the rest at ss_hot on the DAC as drawn:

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

`check/dac_weights.py` rebuilds the weights from the extracted netlist at each corner and compares them with the `linearity` bench of the same CI run. The largest deviations in the CI run of commit ee76036 are below. The bounds are 2% on each weight, on the margin and on alpha, and 0.002 on C_PB/C_LS.

| kit | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| sky130A | 0.016% (weight_2) | 0.042% (weight_10) | 0.022% (weight_0) | 0.519% (weight_10) |
| ihp-sg13g2 | 0.059% (weight_2) | 0.112% (weight_0) | 0.124% (weight_0) | 1.195% (margin) |

C_PB/C_LS agrees within 0.00009 on sky130A and 0.00034 on ihp-sg13g2 at every corner. The ff_hot deviation on sky130A fell from 0.876% (CI run of commit f68cba0) with the wider reference switches, which hold the plates nearer `vrefp`.

On ihp-sg13g2 the switches on X and B add 8% of C_LS at B, which the check takes from the kit's PSP and JUNCAP2 cards for the drawn devices. At ff_hot both kits' benches read differently from the capacitor network, because leakage through the off switches acts within a 15 ns state: on sky130A the plates stop up to 0.5% short of `vrefp`, and on ihp-sg13g2 the bench's LSB steps come out about 1% above the network's. The check's tests show that two swapped bits, a unit at half area and one weight doubled each fail.

## Monte Carlo of the linearity bench

`make mc N=200` runs the `linearity` bench at tt with 200 mismatch samples. Both runs started at commit ee76036, with each bit's reference switches sized for its plate load (the sky130A run with this study's changes uncommitted, which touch no generator or bench). The tables give each row's figure over the 200 samples, and yield is the share of samples that meet the row.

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

Every row holds in all 200 samples on sky130A, with the worst DNL 0.777 LSB (sample 83). On ihp-sg13g2 one die fails two rows: sample 65 has 2 missing codes and a DNL of 1.000 LSB. Its carry from M = 31 to M = 32 is 30.24 codes of D, 3.1 sigma below the mean, because its bit 10 is 0.07% below the mean and bit 9 0.10% above, and HBRM's segment width does not correct the carry of one MSB bit against the others. The next dies by their carry (30.53 and 30.58 codes) have DNLs of 0.833 and 0.847 LSB without a missing code, so the missing codes start near 30.4 codes, 2.8 sigma below the mean, and the yield of those rows is about 99.7% on this kit. The 30 samples that sign-off runs meet every row on both kits. The wider reference switches add fingers to the netlist, and under the same seeds the samples are then other dies: sample 65 of the DAC before the change (commit adb96ee, `signoff sim` of 65 samples) had a carry of 31.55 codes and a DNL of 0.429 LSB, and the earlier run of 200 samples at commit e67e81f met every row, with a worst DNL of 0.833 LSB. The segment-wise calibrator, which corrects each MSB segment and is still to be compared with HBRM (`signoff/pending`), is where such a die would be caught. The full tables with every weight are `build/mc/KIT/summary.md`, which the run writes and which is not committed. The sky130A run took 25 minutes and the ihp-sg13g2 run 24 minutes on eight cores, each partly beside other runs.

## Trim ROM

The trim ROM reads a row of via-programmed NMOS cells onto precharged bitlines and latches the selected column of each pair. Its read path is timed from `clk` alone. While `clk` is low the bitlines, and through the mux the sense nodes, are precharged, and the wordlines are off. On the rising `clk` one wordline rises, and every bitline whose cell has its via discharges. A chain of long-channel inverters opens the output latches four stages after the rising `clk` and closes them three stages later, whatever `clk` does. Precharge starts only once `clk` is low and the strobe has closed. A PMOS keeper of 2 um length holds each sense node at `vdd` while it reads 1. The same generators draw the ROM on both kits, and only the sizes below come from the kit files.

| device | sky130A | ihp-sg13g2 |
|---|---|---|
| cell | `nfet_01v8`, 0.42/0.15 um | `sg13_lv_nmos`, 0.48/0.13 um |
| logic NMOS, PMOS | 0.64/0.15 um, 0.96/0.15 um | 0.64/0.13 um, 0.96/0.13 um |
| delay stages | 0.64/0.8 um and 0.96/0.8 um | 0.64/1.0 um and 0.96/1.0 um |
| keeper | 0.96/2.0 um | 0.96/2.0 um |

The NAND gates that drive the strobe and precharge buses are twice as wide as the other logic on both kits.

### Keeper

The first version had no keeper. In a read at tt on the extracted ROM on sky130A, a bitline that reads 1 fell from 1.80 V to 1.42 V (79% of the supply) within a nanosecond of the rising `clk`, as its neighbours discharged, and stayed there, while the wordline's rise had first lifted it by up to 0.18 V. The coupling comes from the neighbouring bitlines in the array and from the metal1 tracks that fan the bitlines out to their slices, which run side by side in the read rows. The keeper restores the selected bitline within the window, and the lowest bitline of a 1 rose to 99.5% or more at every corner of both kits.

### Rules of ihp-sg13g2

The first ROM drawn on ihp-sg13g2 passed LVS and failed DRC on the rules below, which sky130A does not have or which the layout met there by its sizes. Each is now a rule in the kit file that the generators read, and every view drawn on sky130A stayed byte-identical apart from Magic's timestamps.

| rule (KLayout deck) | kit rule | what the generators do |
|---|---|---|
| Metal1 endcap enclosure of Via1 0.05 um on two opposite sides (V1.c1) | `mcon_li_end`, 45 nm beyond the via's 0.2 um square | the li under the via of each channel pin runs on past it |
| Metal1 space 0.18 um (M1.b), between a gate pad and the li of another pin in the same column | `li_space` | the channel tracks are spaced so that two pins in one column, or a pin and a gate pad, keep the space (a track pitch of 0.48 um instead of 0.42 um) |
| Metal1 area 0.09 um2 (M1.d) | `li_area` | the li pad on each cell's drain is 0.32 by 0.29 um |
| pSD enclosure of a PFET gate and space to an NFET gate 0.30 um (pSD.i, pSD.j) | `gate_tap`, 330 nm | each logic row keeps its gates 0.33 um from the tap strips |
| Metal1 enclosure of Via1 0.01 um (V1.c) | `mcon_li_enclosure` | the li of the array's tap columns is as wide as its vias |

### Figures per corner

The figures below come from the CI run of commit 643894a on two cores (`signoff run signoff/alocap_KIT.toml`, ROM extracted with capacitance only). The sky130A figures are the same as in the CI run of commit eb6f3dd, before the bench's step ceiling was raised.

| corner | errors | access | lowest bitline of a 1 | strobe opens | strobe closes |
|---|---|---|---|---|---|
| sky130A tt | 0 | 3.458 ns | 99.99% | 3.115 ns | 4.383 ns |
| sky130A ss_hot | 0 | 5.026 ns | 99.76% | 4.480 ns | 6.331 ns |
| sky130A ss_cold | 0 | 5.237 ns | 99.85% | 4.699 ns | 6.449 ns |
| sky130A ff_hot | 0 | 2.809 ns | 99.70% | 2.562 ns | 3.632 ns |
| ihp-sg13g2 tt | 0 | 3.521 ns | 99.99% | 3.246 ns | 4.475 ns |
| ihp-sg13g2 ss_hot | 0 | 5.691 ns | 99.59% | 5.162 ns | 7.264 ns |
| ihp-sg13g2 ss_cold | 0 | 4.422 ns | 99.99% | 3.918 ns | 5.130 ns |
| ihp-sg13g2 ff_hot | 0 | 3.344 ns | 99.90% | 3.084 ns | 4.519 ns |

Over the 30 mismatch samples at tt, no bit was read wrong on either kit. On sky130A the access time ran from 3.401 to 3.565 ns (mean 3.492 ns, sigma 0.037 ns) and the lowest bitline of a 1 from 99.97 to 100.00%. On ihp-sg13g2 the access time ran from 3.489 to 3.595 ns (mean 3.554 ns, sigma 0.027 ns) and the lowest bitline of a 1 from 99.97 to 100.00%. The access time is the strobe's opening plus the latch and the output inverter, because at sky130A ss_cold the last bitline that discharges crosses half the supply 1.55 ns after the rising `clk`, three times earlier than the strobe opens. The strobe closes 2.7 ns or more before the end of the window at every corner of both kits. The read of word 15 with `clk` held high for 2 us at the end of each run changed no bit of `q` at any corner.

On ihp-sg13g2 the slowest corner is ss_hot, not ss_cold, and the strobe opens 1.2 ns later there. The 1.0 um delay stages lose more drive to the mobility at 125 C than to the threshold voltage at -40 C: the effective current of their NMOS is 22 uA at ss_hot against 36 uA at ss_cold, and the hand figure of the strobe's opening is 5.09 ns against 4.12 ns (`benches/read_hand.tcl`).

### Access time against the hand figure

`benches/read_hand.tcl` takes each node's capacitance from the extracted netlist (the imaginary part of the node's admittance at 100 MHz, with the ROM in a read of word 15) and each driver's current from the kit's models at the corner. Each stage takes C times half the supply over the driver's effective current, the mean of its current at full gate and half drain and at half gate and full drain, after "The effective drive current in CMOS inverters" (Na and others, IEDM 2002). The stages are summed along the strobe path (clock buffers, the four delay stages, the strobe NAND and inverter) and the data path (clock buffers, decoder NAND4, wordline driver, bitline, sense inverter). The latch adds the transmission gate and the output inverter with the bench's 10 fF load. The hand figures come from the extracted netlists of the same CI run.

| kit, corner | bitline (C, half swing) | data path | strobe opens, hand / bench | access, hand / bench |
|---|---|---|---|---|
| sky130A ss_cold | 29.5 fF, 0.43 ns | 2.03 ns | 6.01 ns / 4.70 ns | 6.61 ns / 5.24 ns (1.26) |
| sky130A ff_hot | 30.0 fF, 0.22 ns | 0.93 ns | 2.81 ns / 2.56 ns | 3.07 ns / 2.81 ns (1.09) |
| ihp-sg13g2 ss_hot | 36.8 fF, 0.44 ns | 1.61 ns | 5.09 ns / 5.16 ns | 5.54 ns / 5.69 ns (0.97) |
| ihp-sg13g2 ff_hot | 37.5 fF, 0.20 ns | 0.70 ns | 2.85 ns / 3.08 ns | 3.04 ns / 3.34 ns (0.91) |

The hand figure is within 26% of the bench at both ends of the corners on both kits, and like the bench it puts the strobe, not the bitline, on the access path. The first hand figure used the current at full gate alone and came out at 0.63 to 0.64 of the bench on sky130A and 0.53 to 0.55 on ihp-sg13g2. It steps each stage's input, while the long delay stages drive each other with slow edges, and at 1.08 V the threshold voltage is a larger share of the supply, so that figure fell furthest short on ihp-sg13g2.

### Bitline against the leakage

The worst column for leakage is bitline 1, which reads the single 1 of word 15 with the seven other cells programmed. While the bitline is near `vdd`, its off precharge PMOS has almost no voltage across it, so the seven cells' off current alone lowers it. A second run of the same read with the keeper's gate held at `vdd` and `clk` held high measures the droop from 100 ns to 200 ns, once the kick that the rising precharge gate, wordline and strobe couple into the bitline has decayed, and scales it to the 10 ns window.

| kit, corner | seven cells' leakage | bitline C | droop in 10 ns, hand / keeper held off | lowest bitline of a 1 in the bench |
|---|---|---|---|---|
| ihp-sg13g2 ff_hot | 22.2 nA | 37.5 fF | 5.91 mV / 6.97 mV (0.85) | 99.90% |
| ihp-sg13g2 ss_hot | 0.45 nA | 36.8 fF | 0.12 mV / 0.39 mV | 99.59% |
| sky130A ff_hot | 0.53 nA | 30.0 fF | 0.18 mV / 0.84 mV | 99.70% |

On ihp-sg13g2 at ff_hot a cell leaks 3.2 nA (0.48/0.13 um, 1.32 V, 125 C), and the hand droop is within 15% of the run with the keeper held off. Without the keeper, that bitline would lose 0.7 V in the 2 us hold. The bench's lowest bitline of a 1 is set by coupling from discharging neighbours, which the keeper takes back (bitline 2 in word 14 at ff_hot). Where the leakage is below 1 nA (ss_hot, and every corner of sky130A), the run with the keeper held off still drifts from the kick, and the two figures are 3 to 5 times apart, all below 1 mV. An earlier hand figure on sky130A subtracted the off current of the precharge PMOS at its full drain voltage (0.20 uA), which does not flow while the bitline is near `vdd`.

### Wire resistance

The ROM is extracted with capacitance only. On sky130A, with wire resistance (about 5,700 resistors) one read run took more than ten minutes, against the 20 s budget, where it now takes 9 to 10 s (CI run of commit eb6f3dd on two cores, post script included). A run of the same bench with the hold shortened to 10 ns, once with each extraction at ss_cold, gave an access of 5.57 ns with wire resistance and 5.24 ns without, 6.4% apart, and a lowest bitline of 99.76% and 99.85%. On ihp-sg13g2 the extraction with wire resistance holds 1,813 resistors, and a whole `read` run at ss_hot gave an access of 5.723 ns with it and 5.691 ns without (0.6% apart) and a lowest bitline of 99.47% and 99.59%, in 90 s and 28 s (`signoff sim ... read --corner ss_hot`, one core each, extraction included). The access row keeps more than 4 ns of margin on both kits, so the capacitance-only figures are used.

The first `read` run on ihp-sg13g2 took 22.5 s of one core at ss_hot (ngspice alone), against the 20 s budget. Loading the 390 PSP transistors took 19 of its 21.5 s of analysis (`rusage` of ngspice), for 8,861 Newton iterations over 1,837 time points, about 500 of them in the 2 us hold under the 4 ns step ceiling. With a ceiling of 20 ns the run takes 16.0 s and 7,673 iterations, and every figure of the post script stayed the same at every corner of both kits, so the bench now uses it. A looser voltage tolerance (1e-5 V, 1e-10 A) saved 3% of the iterations and moved the lowest bitline by 0.01%, and Gear integration took longer.

### Area

The ROM takes 2163 um2 on sky130A and 2243 um2 on ihp-sg13g2 against the 1200 um2 of the stretch row. On sky130A the read path is 51.1 by 32.6 um and the array 13.2 by 7.7 um above it, with the wordline jogs between them, and on ihp-sg13g2 52.7 by 33.3 um and 13.2 by 7.7 um. The read path is four rows of logic (timing and address buffers, row decoder, and four slices a row), and most of each row's height is its routing channel, which holds up to a dozen metal1 tracks because the bitlines fan out from the array's 0.69 um column pitch to slices about 12 um wide. The DAC and the ROM together take 13331 um2 on sky130A and 49947 um2 on ihp-sg13g2 (`dac_rom_area_um2`, recorded without a bound). The space beside the array on the top row is empty.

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

The first extraction of the 60 fF DAC, drawn at alpha 1.3, gave a margin of 1.1472 at tt with C_PB/C_LS of 14.4%, so Q = 32 / 1.1472 = 27.89 and frac(Q) 0.89. Q follows 32 divided by the margin, and the margin follows the drawn alpha, so alpha 1.3 x 1.1584 / 1.1472 = 1.313 moves Q to 27.63, frac(Q) 0.63. The DAC drawn at alpha 1.313 (Ca 81.3 fF, 4.13 x 12.91 um) measures frac(Q) 0.634 at tt, 0.429 at ss_hot, 0.406 at ss_cold and 0.567 at ff_hot, and 0.536 to 0.705 over the 30 samples (section on the linearity bench). `designs/reference.tcl` holds the 60 fF unit and alpha 1.313 for ihp-sg13g2.

