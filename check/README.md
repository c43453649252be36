# Weight cross-check

`dac_weights.py` derives the bit weights of the bridge DAC from its extracted netlist and compares them with the `linearity` bench at the same corner. It reads the netlist's parasitic capacitors, merges the pieces of each net that Magic's wire resistors join, and adds the MIM devices and the switches on X and B from the kit's own model cards. X and B float and every other net is held, so the weight of bit k is the step of X per volt on `bp[k]`. From the steps of X and B it computes `margin`, `cpb_ratio` and `alpha` exactly as the bench's control code does.

| source of capacitance | sky130A | ihp-sg13g2 |
|---|---|---|
| MIM devices | `sky130_fd_pr__cap_mim_m3_1` from `libs.tech/combined`, cap corner nom, high or low | `cap_cmim` from `cornerCAP.lib`, `cap_typ`, `cap_wcs` or `cap_bcs`, with its temperature coefficients |
| switches on X and B | BSIM4 junction (area, STI wall, gate edge) and overlap of the `01v8` devices at the fet corner | JUNCAP2 junction and PSP overlap of `sg13_lv_nmos` and `sg13_lv_pmos` at `mos_tt`, `mos_ss` or `mos_ff` |
| wiring | the netlist's capacitors | the netlist's capacitors |

The switches are taken with their gate off and X and B at vcm, so every junction is reverse biased by half the supply. The corner also sets the supply and the temperature, as `signoff` runs them (tt, ss_hot, ss_cold, ff_hot).

## Running it

You need Python 3 with numpy and `PDK_ROOT` pointing at the kits. After `signoff run`, check each corner of a kit like this:

```
python3 check/dac_weights.py --kit sky130A --corner ff_hot \
    --netlist build/signoff/alocap_sky130A/netlists/bridge_dac.spice \
    --run build/signoff/alocap_sky130A/spec/linearity/ff_hot
```

The run folder must hold `weights.txt` and `run.log`. Where it also holds the bench's `run.sp`, the check confirms that the deck ran at the corner you named. The script prints what it found at X and B, a table of each figure with the bench's value and the deviation, and a verdict line. It exits 0 only when every figure is inside its bound. The bounds and the reasons for them are at the top of `dac_weights.py`.

| figure | compared as |
|---|---|
| `weight_10` to `weight_0` | deviation relative to the bench |
| `margin`, `alpha` | deviation relative to the bench |
| `cpb_ratio` | difference, in parts of C_LS |

Any line of the netlist that the script cannot parse, a device it does not know, a missing plate or node, and a missing or garbled figure in the run folder stop it with a message and exit status 1.

## Reduced netlists

A full extraction is too large for the test cases, so `reduce_netlist.py` keeps only what X and B see. It merges the pieces of each net, lumps the capacitors of each pair of nets that holds X or B, and keeps the MIM devices and transistors with a terminal on X or B. The weights from the reduced netlist equal those from the full one.

```
python3 check/reduce_netlist.py build/signoff/alocap_sky130A/netlists/bridge_dac.spice reduced.spice
```

The cases in `tests/cases/numpy_check/` were made this way from the tt runs of each kit, with the bench's `weights.txt` and the tail of its log as `run.txt`. `tests/numpy_check.test` copies each case into a run folder, names the log `run.log` there, and runs the check on it.

## Bottom-plate load

`plate_load.py` takes each bottom plate of the same extracted netlist and adds up what it carries besides its MIM: the netlist's capacitors from the plate to any net but X and B (a capacitor to X or B is counted with the MIM, because it steps X as the MIM does), and the junction and overlap of every switch whose drain or source is on the plate, from the same model cards as above. It prints, for each bit, the MIM, the wiring, the switches, the switch width on the plate and the load ratio k, and then fits the load to the width over the eleven plates, in relative terms, as a load per um of switch width and a fixed load.

```
python3 check/plate_load.py --kit ihp-sg13g2 --corner tt \
    --netlist build/signoff/alocap_ihp-sg13g2/netlists/bridge_dac.spice
```

The two fitted figures are the `switch plate` entry of the kit file (`width_f_um` and `route_f`), which `alo::dac::plate_sizing` uses to find k for each bit before its switches are drawn. `--fit FILE` fits a table of widths in um and loads in F alone. A missing or garbled netlist or table, a missing plate, and plates that all have one width stop the script with exit status 1.
