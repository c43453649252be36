# alocap

alocap is a Tcl primitive library that draws the capacitive DAC and the trim ROM of a SAR front end on the open kits under `$PDK_ROOT`. You type the same commands in `tclsh` or in `magic -dnull -noconsole`, and each command writes a Magic cell, an xschem schematic and symbol, and a SPICE netlist for every cell it makes. The reference design is an 11-bit bridge DAC (6-bit MSB array, 5-bit LSB array) with Vcm-based bottom-plate switches, calibrated by a Tcl engine for histogram-based ratio mismatch (HBRM) calibration. This release draws the same DAC and the same 16-word by 8-bit trim ROM, which stores the default calibration, on sky130A and on ihp-sg13g2 from the same generators.

## Kits

Every fact that differs between the kits (layers, rules, devices, model names, supplies, MIM density and mismatch, measured switch resistance) is held in `tcl/alocap/kits/KIT.tcl`, and the generators read nothing else. Metal layers are named by their place in the stack above the contact layer (`li`, `m1` to `m5`), so `m1` is metal1 on sky130A and Metal2 on ihp-sg13g2, whose contacts land on Metal1.

| item | sky130A | ihp-sg13g2 |
|---|---|---|
| supply | 1.8 V (1.62 to 1.98 V) | 1.2 V (1.08 to 1.32 V) |
| MIM | `sky130_fd_pr__cap_mim_m3_1`, metal3 to metal4 | `cap_cmim`, Metal5 to TopMetal1 |
| unit and alpha of the reference design | 20 fF, 1.277 | 60 fF, 1.339 |
| `vin` gates | LVT pair, L 0.15 and 0.5 um | `sg13_lv_nmos` and `sg13_lv_pmos` at L 0.25 um, widened for ss, 1.08 V, -40 C |
| `vcm` and top-plate gates | LVT NMOS and standard-Vt PMOS at L 0.15 um, sized at `vcm` | as the `vin` gates |
| reference switches | `nfet_01v8` and `pfet_01v8` at L 0.15 um | `sg13_lv_nmos` and `sg13_lv_pmos` at L 0.13 um, `vrefn` three times the settling rule's width |
| switch fingers | at most 4 um | at most 16 um |
| ROM cell, strobe delay stages | `nfet_01v8` 0.42/0.15 um, 0.8 um long | `sg13_lv_nmos` 0.48/0.13 um, 1.0 um long |

The unit of each kit comes from the HBRM study in `doc/study.md`. Alpha sets frac(Q) on the extracted DAC at the typical corner: 0.65 on sky130A, and 0.46 on ihp-sg13g2, where a sweep of frac(Q) on 400 extracted dies (`make fracq`) placed the window of carries that meet the DNL row about the carry's spread.

## Set-up

You need Magic, xschem, ngspice, netgen, Tcl 8.6 and the kits under `$PDK_ROOT`. Two commands build and test the project:

```
make            # draws the reference design for KIT (default sky130A, or KIT=ihp-sg13g2) into build/KIT/
make test       # runs the test suite; the last line is "N passed, N failed"
```

`make signoff` builds and then runs `signoff run signoff/alocap_$(KIT).toml`. `make check-layout` builds and then checks the dummy rings and the tap ring of the DAC (section Layout check). `make -j4 study` runs the behavioural Monte Carlo of the calibrated converter into `build/study/` (about 9 minutes a configuration, outside CI).

`make mc N=200 SEED=S` runs the `linearity` bench at tt on the extracted DAC with N mismatch samples (default 200, at least 2) of the draw S (default 0, the draw that sign-off runs; `signoff sim --seed S`, 0 to 99999) into `build/mc/KIT/seedS/`, outside CI. The 200 samples of seed 0 at commit 06e47ad took 6.5 minutes on ihp-sg13g2 on eight cores with nothing else running, and those of commit ee76036 took 25 minutes on sky130A, partly beside other runs. It collects the figures of every sample into `values.tsv` and writes `summary.md` with the mean, sigma, worst value and yield of each figure against the rows of the sign-off configuration, under a title that names the seed, the samples' run numbers and the commit checked out when the run started. When a sample fails a row, the target ends with an error after the summary is written.

`make -j8 fracq KIT=ihp-sg13g2` sweeps frac(Q) from 0.05 to 0.95 on the dies of `make mc` of the seeds in `SEEDS` (default `0 7`), outside CI (`benches/fracq_sweep.tcl`). For each point it scales every die's LSB array as a change of Ca would scale it, runs the die through the 12-decision loop, its own HBRM and the clamped mapping as the `linearity` post script does, and finds on the mean die the carry from M = 31 to M = 32 (in codes of D) at which each linearity row is first missed on the short and the long side. It writes one file a point into `build/fracq/KIT/` and `table.md` with each row's yield over the dies, the edges, their margins from the dies' mean carry in sigma, the drawn alpha of the point (from `DRAWN`, by default the reference design's, which must be the alpha the draws were made at) and the yield that a Gaussian carry would give. `tclsh benches/fracq_sweep.tcl predict -nominal FOLDER -drawn A -alpha B` gives the figures of a `linearity` run folder's die with Ca scaled from alpha A to B, and `corners -runs 'FOLDER ...' -sigma S` the edges of each folder's die at its own Q.

## Tools

The project needs `signoff`, the sign-off command of this machine, in addition to the design tools above. It judges the layouts (DRC, LVS, extraction) and simulates the benches on the extracted netlists at every corner and over mismatch. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed only on items listed in `signoff/pending`, which is printed by CI.

## Commands

Load the package and pick a kit:

```
lappend auto_path tcl
package require alocap
alo::kit sky130A
```

| command | main options | cell |
|---|---|---|
| `alo::kit` | kit name | sets or reports the current kit |
| `alo::cap_unit` | `-c 20f -dummy 0` | one MIM unit with its plate contacts (`cap_unit`, or `cap_unit_dummy` with both plates on `vss`) |
| `alo::cap_array` | `-bits 6 -style centroid -dummy 1 -shield m2 -termination 0 -unit 20f -exit right` | binary array in common centroid with its dummy ring, shield and bus bank |
| `alo::bridge_switch` | `-bit N -lsb 5 -unit 20f`, or `-bit top` | the four bottom-plate switches of one bit, or the top-plate switches at X and B |
| `alo::guard_ring` | `-type ptap -around CELL -width 0.41u -space 1u` | a tap ring around a generated cell's bounding box |
| `alo::bridge_dac` | `-msb 6 -lsb 5 -unit 20f -alpha 1.3` | the whole DAC |
| `alo::rom_array` | `-words 16 -bits 8 -code FILE -mux 2` | the via-programmed NMOS cell array (`rom_array`) |
| `alo::rom_read` | `-words 16 -bits 8 -mux 2 -sense inv -precharge p` | precharge, column mux, sense inverters, output latches, read timing, address latches and row decoder (`rom_read`) |
| `alo::rom` | `-words 16 -bits 8 -code FILE -mux 2 -sense inv -precharge p` | the whole ROM: the array above its read path (`rom`, with `rom_array` and `rom_read`) |

Every command also takes `-kit` (default: the current kit) and `-name`, and returns the cell name. The files go to `build/KIT/mag/CELL.mag`, `build/KIT/xschem/CELL.sch` and `.sym`, and `build/KIT/spice/CELL.spice`. Values take SPICE suffixes (`20f`). A bad option, a kit that is not installed, `-alpha` below 1, a size the kit can't draw, or a missing or garbled content file ends with an error that names the option, and the files of a previous run are left as they were, because every command writes to a staging folder and renames the files only when the whole cell is done. Inside Magic, a command also ends with an error when Magic has another technology loaded than the kit's, and the message gives the `magic -rcfile` line that loads the kit's technology.

For example, these commands draw a unit, a 4-bit array with its dummy ring and a ptap ring around it, the switches of bit 10, and the whole reference DAC:

```
alo::cap_unit -c 20f
alo::cap_array -kit sky130A -bits 4 -unit 20f
alo::guard_ring -type ptap -around cap_array_4b
alo::bridge_switch -bit 10 -unit 20f
alo::bridge_dac -msb 6 -lsb 5 -unit 20f -alpha 1.277
alo::rom -kit sky130A -code tests/cases/beta.hex
alo::rom -kit ihp-sg13g2 -code tests/cases/beta_ihp-sg13g2.hex
```

The reference design is built by `designs/reference.tcl`, which is the only place where its values are written. Its unit and alpha per kit come from the study in `doc/study.md`, which puts frac(Q) at 0.62 on sky130A and at 0.46 on ihp-sg13g2 on the extracted DAC at the typical corner.

## Calibration

A conversion takes 12 decisions on the 11 capacitors: one after sampling, then one after each bit moves from `vcm` to `vrefp` (decision 1) or `vrefn` (decision 0), MSB first. The 12-bit raw code holds decision t at bit 12 - t. Its upper six bits M set the MSB array and its lower six bits L set the LSB array and hold the last decision. HBRM measures the width S_m of an MSB segment in raw codes from a histogram window that straddles the carry from M = 32 to 33, and the 11-bit output is

    D = 32 M + 16 + floor(16 c / s),   c = 512 (2 L - 63) clamped to +-s,   D clamped to 0 and 2047

where s is S_m rounded to unsigned Q7.9 (S_m = s/512), the word that the trim ROM will store. The engine lives in the namespace `alo::cal`:

| command | does |
|---|---|
| `alo::cal::sar_vcm WEIGHTS INPUT ?DOWN?` | raw code of the 12-decision loop for eleven weights, MSB first; with DOWN, WEIGHTS are the steps to `vrefp` and DOWN the steps to `vrefn` |
| `alo::cal::hbrm CODES -bits 12 -lsb 6 -offset 10 -hits 20 -iterations 5` | S_m from a stream of raw codes, as a ratio of integers and as the Q7.9 word `s` |
| `alo::cal::output RAW S` | output code D in integer arithmetic |
| `alo::cal::evaluate WEIGHTS -seed 1 ?-down DOWN?` | HBRM on a random input with 0.1 LSB rms noise, then missing codes, DNL, INL and reversals of D on a ramp of 72 points a code; `-down` as for `sar_vcm` |

For example, a mid-scale input of 60.2 LSB-array steps on a converter whose MSB unit weighs 25.5 steps gives raw code 2127 (M = 33, L = 15), and with S_m = 51 (s = 26112) that is output code 1061:

```
alo::cal::sar_vcm {816 408 204 102 51 25.5 16 8 4 2 1} 60.2
alo::cal::output 2127 26112
```

The `linearity` bench writes its measured weights (flips from `vrefn` to `vrefp`), carry codes and each bit's steps from `vcm` up to `vrefp` and down to `vrefn` to `weights.txt`, and its post script (`tclsh benches/linearity_post.tcl FOLDER`) runs the engine on them and prints `missing_codes`, `dnl_max`, `inl_max`, `reversals`, `s_m`, `frac_q`, `carry_lsb` and `carry_step_lsb`. Its 12-decision loop takes each decision's own step, up for a 1 and down for a 0, as the converter does. It ends with an error on a missing, short or garbled weights file, or one without the steps.

These figures hold for an ideally sampled input, because the loop places the input on X directly. The transfer from `vin` to X through the sampling gates is not in them. Closed-loop conversions across the range at tt, which include it, differ from the loop's codes for the same inputs by an offset (11 to 13 LSB on sky130A, 4 to 7 LSB on ihp-sg13g2) and show no bow beyond the 1 LSB rounding of the comparison (`doc/study.md`, section Conversions across the range).

## Conversion bench

The `convert` bench (`benches/convert.sch`) runs whole conversions on the extracted DAC. Its control script is the comparator and the sequencer: the transient pauses at each of the 12 decisions, reads X against `vcm`, and moves the next bit to `vrefp` (X below `vcm`) or `vrefn`. A plate leaves `vcm` on the decision's edge and its reference gate opens one edge (100 ps) later, so no two gates of a plate conduct together. The bench first samples a mid-supply input for 1 us, then converts inputs of 0, 6/7 and full scale (a 6 ns slot per decision and 15 ns for the MSB), and last samples the mid-supply input again for 20 ns right after the full-scale conversion. It writes X and the reference currents to `convert.dat` and the times and codes to `schedule.txt`, and its post script (`tclsh benches/convert_post.tcl FOLDER`) prints:

| figure | meaning |
|---|---|
| `msb_settle_ns` | time from the 50% point of the MSB's reference-gate edge until X stays within 0.5 LSB (the MSB step / 1024) of its value at decision 2, the larger of the steps to `vrefp` and to `vrefn` (`msb_settle_up_ns`, `msb_settle_down_ns`) |
| `acquire_lsb` | X after the 20 ns sample against X after the 1 us sample, in LSB (the mean MSB step / 512) |
| `energy_pj` | energy drawn from `vrefp`, `vrefn` and `vcm` from one sample's start to the next, mean of the three conversions (`energy_least_pj`, `energy_greatest_pj`) |

The rows `settle` and `energy` (stretch) read this bench, and the own row `acquire` bounds `acquire_lsb` at 0.5 LSB at every corner. On ihp-sg13g2 the own row `crossing_acquire_ff_low` bounds it the same way at ff and 125 C with the supply at 1.08 V, where the LSB is 18% smaller than at ff_hot. `tclsh benches/convert_hand.tcl KIT UNIT ALPHA CPB_RATIO SUPPLY PLATE_RATIO` gives the hand figures the bench is compared with in `doc/study.md`: the settling time from the kit's switch R x W and bit 10's drawn switches, the sampling time constant of bit 10 and X with the acquisition error it leaves, and the Vcm-based switching energy of the ideal network for the bench's inputs, with each plate's parasitic capacitance given as a share of its MIM.

`tclsh benches/carry_sweep.tcl KIT RUN OUT -from MV -to MV -step MV -stored WORD` converts a sweep of inputs about mid-supply in closed loop, outside CI: it takes the deck of a `convert` run folder that `signoff` wrote (`run.sp` beside the extracted `cells.spice`, at that run's corner), swaps the converted inputs for `vdd`/2 + MV from `-from` to `-to` in steps of `-step`, runs it in `OUT`, maps each raw code with the stored S_m word (`-stored 26624` is the trim ROM's 52.000 on sky130A) and prints each input's raw code and D, the codes that no input gives between the least and the greatest, and the widest code between them in LSB of the input (one step coarse). A sweep across the main carry takes about 12 s of ngspice a conversion on sky130A.

## Weight cross-check

`check/dac_weights.py` (Python with numpy) derives the eleven weights, C_PB/C_LS and alpha from the extracted netlist by solving the capacitor network with X and B floating, adds the switches' junction and overlap capacitance at X and B from the kit's model cards, and compares the result with the `linearity` bench of the same corner (`check/README.md`). CI runs it at every corner of both kits after sign-off, and `make test` runs it on the reduced netlists in `tests/cases/numpy_check/`.

`check/plate_load.py` reads the same netlist and prints each bottom plate's MIM, wiring and switch capacitance, its load ratio k and a fit of the load to the switch width on the plate. The fit gives the `switch plate` figures of the kit files, from which `alo::dac::plate_sizing` widens each bit's reference switches by 1 + 2k.

## Layout check

`make check-layout` reads `build/KIT/mag/bridge_dac.mag` and every cell below it, flattens them with each use's transform and judges the geometry alone, so a renamed cell can't hide a fault. `tclsh check/layout.tcl KIT FILE.mag` checks any cell in the same way. The check is `alo::check::layout` in `tcl/alocap/checks/`.

MIM devices of equal size that sit closer to each other than their own size form an array, whose grid is their least pitch along a row and a column. The shield net of an array is the net of the largest metal area under it below the bottom plate, and its active units are the devices whose top plate is on the commonest top-plate net other than the shield. The check requires:

- a MIM at every grid place next to an active unit, corners included, with both plates on the shield net, and both plates on the shield net for every other device of the array that is not active;
- where the cell holds transistors, one closed loop of tap diffusion (the tap and its contacts) and one of the tap contact layer around every array, every single MIM and the box of the transistors. Two pieces that share only a corner leave a gap.

It prints the cells and uses it read, the active units, dummies and pitch of each array and the size of each loop, and ends with `layout check: PASS`. Otherwise it prints every missing or wrong dummy with its row and column (row 0, col 0 is the lower-left corner of the ring) and its centre in um, every gap of a loop with its width and place, widest first, or how far a box reaches past the loop's inner edge, and ends with `layout check: FAIL` and exit code 1. A missing or unreadable file, a line it can't parse, a use whose cell has no file, an arrayed use, a transform that scales, and a cell without an array also fail. The fault `dummy_ring_deleted` of both sign-off configurations removes every dummy from the array generator and must be caught by this check.

## Trim ROM

The trim ROM stores 16 words of 8 bits in an array of 8 rows by 16 columns, one NMOS transistor a cell, with its gate on the wordline and its source on `vss`. A via from the cell's drain to the bitline stores 0, and a cell without the via stores 1, because the precharged bitline then stays high. Address bits `a[3:1]` select the row and `a[0]` selects one column of each pair, so bit B of word W is stored in row W/2 on bitline 2B + (W mod 2).

| port | direction | function |
|---|---|---|
| `clk` | in | the rising edge starts a read, which runs to its end whatever `clk` does next |
| `a[3:0]` | in | address, latched on the rising `clk`, stable from the setup before it until the hold after it |
| `q[7:0]` | out | data, valid one access time after the rising `clk` and held until the next read's strobe |
| `vdd`, `vss` | inout | supplies |

Each output bit has a PMOS precharge on both of its bitlines, a 2:1 mux of transmission gates, an inverter that senses the selected bitline and an output latch. A long PMOS keeper holds the sensed bitline at `vdd` while it reads 1, against coupling from the bitlines beside it and against leakage, and a cell overpowers it. The latch is transparent while an internal sense strobe is high.

A read is timed from the rising `clk` alone. The edge gives a short pulse (two skewed delay stages and an inverter long) that sets a run latch, and `run` then raises the wordline of the latched row and starts a chain of skewed stages. The strobe opens two stages after `run` rises, once the bitlines have developed, and closes five stages later. Its close resets the run latch, so the wordline falls and the bitlines precharge. Each skewed stage is slow on the edge that `run` starts and fast on the edge that ends it, so the whole chain returns within a few gate delays and the next read can follow closely. Precharge is on only while `run` and the strobe are both low, so the latch never sees a bitline that is being precharged. The four address bits pass through transparent latches that are open while `clk` and `run` are both low and close on the rising `clk`, so the address may change once the hold has passed, while the read is still going on. The read path's logic is drawn in rows of complementary gates, each row routed on metal1 tracks between its NMOS and PMOS, with metal2 between rows, and the array sits above it.

The timing below is stated for both kits at every signed-off corner. Each figure has a margin over the limit that the `read` bench found at the worst corner of either kit (`doc/study.md`, section Read timing), and the bench reads with these figures at every corner.

| figure | sky130A | ihp-sg13g2 |
|---|---|---|
| least `clk` high time | 0.5 ns | 0.5 ns |
| least `clk` low time | 1.0 ns | 1.0 ns |
| least period, rising `clk` to rising `clk` | 8.0 ns | 8.0 ns |
| address setup before the rising `clk` | 0.3 ns | 0.3 ns |
| address hold after the rising `clk` | 0.4 ns | 0.4 ns |
| access time, worst corner | 3.6 ns (ss_cold) | 3.4 ns (ss_hot) |

Note that `q` is undefined from power-up until the first read. A rising edge that comes sooner than the least period after the one before can be lost, and `q` then keeps the previous word. The figures live in the kit files (`rom timing`), and `make` writes them into the `read` deck.

The content file is plain text with one hexadecimal word per line, word 0 first, 16 lines. Blank lines and lines that begin with `#` are ignored. Any other line that is not a hexadecimal number that fits in `-bits`, or a count other than `-words`, ends the command with an error. Each kit has its own content, `tests/cases/beta.hex` for sky130A and `tests/cases/beta_ihp-sg13g2.hex` for ihp-sg13g2:

| word | content |
|---|---|
| 0, 1 | default S_m of the typical extracted DAC as unsigned Q7.9, high byte first (sky130A: S_m = 52.000, word 0x6800; ihp-sg13g2: S_m = 49.631, word 0x6343) |
| 2 | Ca trim word: the drawn alpha of the reference design as unsigned Q1.7 (sky130A: 1.277, 0xA3; ihp-sg13g2: 1.339, 0xAB) |
| 3 to 15 | a pattern in which every output bit and every bitline but two reads both values, bitline 10 reads all ones, and one bitline holds a single 1 (word 15) with the other seven cells programmed, which is the worst case for leakage: bitline 1 on sky130A, and bitline 5 on ihp-sg13g2, whose word 1 sets bit 0 (words 5, 9, 11 and 15 differ from sky130A's by bit 2) |

The `read` bench (`benches/read.sch`) ramps the supply from 0 in 10 ns with `clk` high, and then reads words 0 to 15 of the extracted ROM in turn, one every 20 ns with `clk` high for 10 ns, at every corner. Some reads take the stated timing: word 0 is the first read after the supply ramp, word 3 has the least high time, word 6 follows word 5 by the least period after the least low time, word 7 follows word 6 by the least period, the address moves to word 8 at the least hold after word 7's rising `clk`, word 12's address arrives at the least setup before its rising `clk`, and word 15 is read with `clk` held high for 2 us. The bench writes `q`, the bitlines and the strobe to `read.dat` and the schedule to `schedule.txt`, and its post script (`tclsh benches/read_post.tcl CONTENT [FOLDER]`) prints:

| figure | meaning |
|---|---|
| `errors` | bits of `q` that differ from the content at the end of the 10 ns window and just before the next rising `clk` (both taken at the latter when the next read comes sooner), plus bits that cross half the supply between the two |
| `access_ns` | 50% of the rising `clk` to 50% of the last `q` bit that changes, worst read |
| `bl_one_pct` | lowest bitline of a bit that reads 1 at the end of the window (or just before the next rising `clk`, when the next read comes sooner), in % of the supply |
| `bl_open_pct` | lowest bitline of a bit that reads 1 while the output latch is open, in % of the supply |
| `strobe_open_ns`, `strobe_close_ns` | earliest rise and latest fall of the sense strobe after the rising `clk` |
| `bl_half_ns` | slowest fall of a bitline that reads 0 to half the supply after the rising `clk` |
| `strobe_ratio` | least ratio, over the reads, of the strobe's opening to the slowest bitline fall of the same read |

The rows `rom_pattern` (at every corner and over 30 mismatch samples), `rom_access` and `rom_bitline` read this bench. The own row `rom_bitline_open` holds `bl_open_pct` at 70% or more at every corner, because the bitline of a 1 is precharged again by the end of the window, and the own row `rom_strobe` holds the strobe's fall inside the 10 ns window. `tclsh benches/read_hand.tcl KIT CORNER NETLIST FOLDER` gives the hand figures the bench is compared with in `doc/study.md`: each stage's delay as its node capacitance from the extracted netlist times half the supply over its driver's effective current from the kit's models, and the least `clk` high time from the run latch's two stages, and the droop of the worst bitline from the leakage of its programmed cells beside a run with its keeper and precharge held off. `tclsh benches/rom_round_trip.tcl CONTENT READ_RUN LINEARITY_RUN` reads the S_m word back from words 0 and 1 of a read run, checks that `alo::cal::output` maps every raw code alike with it and with the stored word, and that it is the word of the linearity run. CI runs it on the tt runs of both kits.

## Views

`make -j8 views` (for `KIT`, default sky130A; outside CI) writes the views that let a chip team place the DAC and the ROM in an OpenROAD flow and time the ROM with its logic. Each file says in its header that it is generated and by what. This release has the views of sky130A; those of ihp-sg13g2 are not built yet (`signoff/pending`).

| file | what it is | made by |
|---|---|---|
| `views/KIT/bridge_dac.lef`, `views/KIT/rom.lef` | LEF abstracts, every port on its metal, each supply along its whole rail or strap | `tclsh designs/views.tcl KIT lef CELL OUT` (Magic's `lef write -hide` on the built cell, `alo::views::lef`) |
| `views/KIT/rom.v` | behavioural Verilog of the ROM: the content file as a `case` of the address taken on the rising `clk`, the supplies under `USE_POWER_PINS`, and a `specify` block of least:typical:greatest delays, setup and hold from the Liberty of every corner | `tclsh designs/views.tcl KIT verilog rom OUT` (`alo::views::rom_verilog`) |
| `views/KIT/rom__CORNER.lib` | Liberty of the ROM at each corner of `signoff/alocap_rom_KIT.limits.toml` | `benches/characterise.tcl`, ngspice on the netlist that `signoff extract` writes |

`make` builds the LEFs and, for a kit that has its committed Liberty, the Verilog into `build/KIT/views/` from the built cells (the Verilog's specify block from the Liberty), and `signoff run signoff/alocap_KIT.toml` checks that the committed views equal them (`[[rebuilt]]`) and that each LEF is true of its layout (`lef`). The Liberty is not rebuilt in CI. `make views` copies the built LEFs and Verilog into `views/KIT/` and characterises every corner in jobs of its own under `build/KIT/char/CORNER/`: one run of reads at each point of the tables, the searches for setup, hold, pulse widths and period, and one run for the capacitances, leakage and energies (`doc/study.md`, section Views of the ROM, gives the method and the figures). On sky130A the whole characterisation took 56 minutes on 8 cores.

The ROM's Liberty holds the cell's area (the LEF's), `pg_pin` groups for `vdd` and `vss`, one `ff` group per output bit whose `next_state` is that bit of the content as a function of `a[3:0]`, `clk` as a clock with its capacitance, least high and low pulse widths and least period, each address bit with its capacitance and `setup_rising` and `hold_rising` against `clk`, and each `q` bit with a `rising_edge`, `non_unate` arc from `clk` whose delay and transition tables run over the `clk` transition (0.02, 0.2, 0.8 ns, 20 to 80%) and the load (1, 5, 20, 50 fF), each entry the slowest word for that bit and edge. It also holds leakage and internal power. The setup of a rising address bit is negative: the address latch closes a little after the 50% point of `clk`. The stated timing of section Trim ROM keeps its margin over the figures of the Liberty at every corner.

| corner | clk to q, 0.2 ns, 5 fF | worst setup | worst hold | least high, low, period |
|---|---|---|---|---|
| tt | 2.30 ns | 0.04 ns | 0.20 ns | 0.21, 0.38, 4.08 ns |
| ss_hot | 3.30 ns | 0.05 ns | 0.25 ns | 0.30, 0.53, 5.94 ns |
| ss_cold | 3.57 ns | 0.13 ns | 0.32 ns | 0.28, 0.63, 6.20 ns |
| ff_hot | 1.79 ns | 0.01 ns | 0.16 ns | 0.18, 0.29, 3.32 ns |

`signoff/alocap_rom_KIT.toml` judges the Liberty and the Verilog against the extracted ROM (kind `models`). Its `logic` and `arcs` checks simulate every corner again, which took 232 minutes of CPU for one corner with a draft Liberty and 71 minutes on 6 cores for the four corners with the committed one, so CI runs its `lock` and `liberty` checks (OpenSTA and Yosys read the files, pins, area and conditions agree) and `benches/lib_vs_read.tcl`, which compares the Liberty's clk-to-q delay at tt with the `read` bench's `access_ns` of the same run within 10%. `make views-signoff` runs the configuration whole.

To time the ROM with OpenSTA at one corner, read the kit's cells and the ROM's Liberty, link a netlist that instantiates `rom`, and constrain the clock. With a `top.v` in which `rom rom0 (.clk(clk), .a(a), .q(q))` drives `sky130_fd_sc_hd__dfxtp_1 ff0 (.CLK(clk), .D(q[0]), .Q(d[0]))`, these lines reported the path from `rom0/clk` through `q[0]` (2.20 ns, falling) to `ff0/D` with 7.66 ns of slack at a 10 ns period (`sta` 3.1.0, tt):

```
read_liberty $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_liberty views/sky130A/rom__tt.lib
read_verilog top.v
link_design top
create_clock -name clk -period 10 [get_ports clk]
report_checks -from [get_pins rom0/clk] -to [all_registers -data_pins]
```

In OpenROAD, read the kit's technology LEF and `views/sky130A/rom.lef` (or `bridge_dac.lef`) with `read_lef` before the design, and place the blocks as macros; their supply pins are `vdd` and `vss`. For simulation, read `views/sky130A/rom.v` with `+define+USE_POWER_PINS` where the netlist connects the supplies.

## Bridge DAC ports

| port | direction | function |
|---|---|---|
| `top` | inout | node X, the DAC output to the comparator |
| `vin` | inout | input, sampled on the MSB array's bottom plates while `sample` is high |
| `vrefp`, `vrefn`, `vcm` | inout | references |
| `sample` | in | high: bottom plates follow the input, X and B are held at `vcm` |
| `p[10:0]`, `n[10:0]`, `m[10:0]` | in | one-hot per bit, active high: bottom plate to `vrefp`, `vrefn` or `vcm` |
| `vdd`, `vss` | inout | supplies |

The DAC is sized for `vrefp` at `vdd`, `vrefn` at `vss` and `vcm` at `vdd`/2, and every figure holds for these levels. A `vrefp` below the supply needs wider `vrefp` switches, because their PMOS then conducts less.

Bits 10 to 5 are the MSB array (32 to 1 units), bits 4 to 0 the LSB array (16 to 1 units plus a termination unit on `vcm`). During sampling the LSB array's bottom plates are held at `vcm`, so the bridge node B stays inside the supply range whatever the input.

## Repository

| path | contents |
|---|---|
| `tcl/alocap/` | the package: `kits/` (one file per kit), `writers/` (Magic, xschem, SPICE), `dac/` (unit, array, switch, guard ring, bridge DAC, sizing), `rom/` (content file, cell array, logic rows and their router, read path and the whole ROM), `calibration/` (SAR loop, HBRM, output mapping, static figures), `checks/` (layout check), `views/` (LEF, the ROM's Verilog and Liberty writers), and `config.tcl`, which reads the tables of a sign-off configuration |
| `designs/` | the reference design script, and the writer of the views that come from its built cells (`views.tcl`) |
| `benches/` | xschem testbenches (`linearity`, `convert`, `read`), their post scripts and shared file readers, the kit parameters of a deck (`deck_params.tcl`), the hand figures of the `convert` and `read` benches, the ROM round trip, the Monte Carlo summary, the sweep of frac(Q) on measured dies, the HBRM study, the ROM's characteriser (`characterise.tcl`) and the comparison of its Liberty with the `read` bench (`lib_vs_read.tcl`) |
| `check/` | numpy cross-check of the weights, the bottom-plate load check, the netlist reducer and the layout check's script |
| `signoff/` | sign-off configurations, locked limits, pending list |
| `tests/` | tcltest files, `cases/` own inputs (among them the ROM contents `beta.hex` and `beta_ihp-sg13g2.hex`, and the layout check's cells in `cases/layout/`, written by `make_cases.tcl` and listed in `cases.txt`), `fixtures/` files from elsewhere, `faults/` patches |
| `views/` | the committed views of each kit (section Views) |
| `doc/` | design review table and study |

CI runs `.ci/run`, which installs what it uses (python3 and numpy as well), runs `make test`, builds every kit from source, runs `make check-layout` and each analog sign-off configuration whole, the `lock` and `liberty` checks of the ROM's `models` configuration and the Liberty against the `read` bench, runs the ROM round trip and the numpy check at every corner and prints `signoff/pending` and `tests/misses`.
