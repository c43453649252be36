Design review findings
======================

The design review of the plan for the bridge DAC, the trim ROM and the HBRM engine gave twelve findings, a second reading gave four more (13 to 16), a review of the 12-decision conversion gave five (17 to 21), the work on ihp-sg13g2 three (22 to 24), the conversion bench four (25, 26, 36 and 37), the Monte Carlo run one (27), and the probe of the trim ROM three (33 to 35). Of the review of the views, the layout check, the crossings and the CI budget (28 to 32), findings 28, 29 and 31 are recorded below with the parts that cover them, and 30 and 32 are recorded with the parts they concern, which are not built yet. The tables below list each finding with its severity, the fix that the design carries, and the test or run that covers it. A finding whose cover is not built yet says so, and its item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - HBRM corrects only the ratio between the arrays, so mismatch inside the MSB array remains at the mid-scale carry (sigma about sqrt(63) sigma_unit Q steps).
     - high
     - The unit size per kit is set by a behavioural Monte Carlo study, and the Monte Carlo rows for missing codes, DNL and INL bind on every one of 30 samples.
     - The behavioural Monte Carlo in ``doc/study.md`` keeps the 20 fF unit on sky130A and sets 60 fF on ihp-sg13g2 (1 %/sqrt(um2)), where every die passes over a whole period of Q. The rows ``missing_codes_mc``, ``dnl_mc`` and ``inl_mc`` of both configurations run HBRM on each of 30 transistor-level mismatch samples and are met (worst DNL 0.68 LSB on sky130A and 0.83 LSB on ihp-sg13g2).
   * - 2
     - The sky130A MIM mismatch is 2.8 %/sqrt(um2) in ``libs.tech/ngspice`` and 0.47 %/sqrt(um2) in ``libs.tech/combined``, which sign-off simulates.
     - medium
     - Both figures are kept apart: the kit file records the sign-off figure, and the study reports both model sets.
     - ``doc/study.md`` gives the behavioural Monte Carlo with both model sets.
   * - 3
     - A standard-Vt ``vcm`` gate at mid-supply is almost off at ss, low VDD and -40 C, so the MSB step settles far too slowly there.
     - high
     - On sky130A the ``vcm``, ``vin`` and top-plate gates are LVT transmission gates, sized at ss, 1.62 V and -40 C from measured on-resistance. ihp-sg13g2 has no LVT device, so there they are ``sg13_lv`` transmission gates widened for ss, 1.08 V and -40 C and drawn at L 0.25 um, where that corner gives 33.3 kohm um against 183 kohm um at 0.13 um (2.49 um per ``vin`` device and 4.99 um per ``vcm`` device and unit at 60 fF). Tables in ``doc/study.md``.
     - ``benches/switch_ron.spice``, run for each kit by ``benches/switch_ron.tcl``, gives the resistances the sizing uses, and ``tests/switch_ron.test`` checks each kit's cold figure by a settling run. The ``convert`` bench times the MSB step on the extracted DAC at every corner (row ``settle``). With each bit's reference switches sized for its plate load (finding 25), both kits meet it at every corner, in 1.34 to 2.26 ns on sky130A and 1.71 to 2.80 ns on ihp-sg13g2 (CI run of commit 06e47ad).
   * - 4
     - With Ca drawn at Ca_ideal (alpha 1), HBRM counts the wide code as 1, so nothing is corrected and spec:dnl fails only above about 3% C_PB/C_LS.
     - high
     - spec:ratio_margin carries the fault, and the DNL part is listed as a miss with its figure where it is not caught.
     - The fault ``ca_at_ideal`` (``tests/faults/ca_at_ideal.patch``, alpha 1 on both kits) fails ``spec:ratio_margin`` in both configurations. On sky130A its DNL stays under the limit with the extracted C_PB, so that part is listed in ``tests/misses`` with the figure.
   * - 5
     - The plan's runs would take about 150 minutes on a 2-core machine.
     - high
     - One ``linearity`` bench of short transients serves weights, margin and C_PB; per-bench budgets are set.
     - CI time on 2 cores, measured with ``taskset -c 0,1 bash .ci/run`` and recorded with every issue. With the ROM's new read path, whose ``read`` bench reads through a supply ramp and at the stated timing, the CI run of commit 517b2bc took 32.3 minutes on 2 cores (tests 108 s, sky130A 15.6 minutes, ihp-sg13g2 14.9 minutes), and that of commit 9c2348b 12.6 minutes on 8 cores. A ``read`` run on ihp-sg13g2 took 17.2 to 26.1 s there (median 19.9 s, 14 of 34 runs over the 20 s budget, run folder written to post script done) and on sky130A 9.2 to 17.2 s, so the ihp-sg13g2 budget is not met in every run. With the mid-supply gates of ihp-sg13g2 at 0.25 um (233 transistors in its DAC instead of 1,004) and its own row ``crossing_acquire_ff_low``, the CI run of commit 00d9fb2 took 34.7 minutes on 2 cores (tests 107 s, sky130A 14.1 minutes, ihp-sg13g2 18.8 minutes), of which the ihp-sg13g2 ``convert`` run at ss_cold took 595 s against 24 to 25 s at its other corners (``doc/study.md``, section Running the bench), and that of commit 06e47ad took 14.7 minutes on 8 cores. With each bit's reference switches sized for its plate load and the ``convert`` bench cut to three conversions, the CI run of commit ce4856d took 52.3 minutes on 2 cores (tests 65 s, sky130A 19 minutes, ihp-sg13g2 33 minutes). With the trim ROM on both kits (on ihp-sg13g2 its ``read`` bench 34 times, about 16 s a run, and the removed-via fault), the CI run of commit 643894a took 55.5 minutes on 2 cores (tests 78 s, sky130A 21 minutes, ihp-sg13g2 35 minutes). With the trim ROM signed off on sky130A (its ``read`` bench 34 times, about 10 s a run, and the removed-via fault), the CI run of commit eb6f3dd took 48.9 minutes on 2 cores (tests 59 s, sky130A 20 minutes, ihp-sg13g2 29 minutes). With the ``convert`` bench and the numpy check added, the CI run of commit 83d706a took 48.8 minutes on 2 cores (tests 69 s, sky130A 18 minutes, ihp-sg13g2 29 minutes), close to the 50-minute budget. With both kits signed off whole and before the ``convert`` bench, the CI run of commit 1bc1235 took 38.0 minutes on 2 cores (tests 41 s, sky130A 13 minutes, ihp-sg13g2 24 minutes), and that of commit 0e449e9, which changed only a comment, 14.5 minutes on 8 cores. The ``linearity`` bench runs at reltol 1e-4 and with each bit's return merged into the next bit's step, which halved a run on ihp-sg13g2 (``doc/study.md``). Before the second kit, the CI run of commit 6c058e8 took 8.0 minutes on 2 cores.
   * - 6
     - The HBRM window falls outside the 16 codes of the 4-bit example.
     - medium
     - The window offset is a parameter and the engine checks the window.
     - ``tests/hbrm.test``: the 4-bit example at offset 2 gives S_m = 3 and beta = 4/3 (``example-1.3``), and the window and stream checks (``window-1.*``, ``stream-1.*``) fail on a window outside the codes, on one that straddles no carry, on an empty window and on a short iteration.
   * - 7
     - A ROM latch that is open through evaluation shows false ones, and one that closes on the precharge edge races the bitline.
     - medium
     - The latch opens on a delayed sense strobe and closes before precharge.
     - On both kits the strobe is timed from ``clk`` by long-channel inverters (0.8 um on sky130A, 1.0 um on ihp-sg13g2), four stages to open and three more to close, and precharge waits for it (the precharge gate is ``clk`` or strobe). The ``read`` bench samples ``q`` at the end of the 10 ns window and again just before the next rising ``clk``, and counts every bit that crosses half the supply between the two (row ``rom_pattern``, at every corner and over 30 samples). It also reports the strobe's earliest opening and latest closing, and the own row ``rom_strobe`` of each configuration holds the closing inside the window (``doc/study.md``, section Trim ROM).
   * - 8
     - beta stored as Q2.14 turns an integer step sum into 25.9999, which moves every segment down one code.
     - medium
     - The ROM stores S_m as Q7.9, and the binding figures use each die's own S_m rounded to Q7.9.
     - ``tests/hbrm.test`` (``q79-1.*``, ``integer-1.*``) checks the rounding and that an integer S_m stays exact. The ``linearity`` post script maps the ramp with the rounded word. The ROM stores the tt run's word in words 0 and 1, 0x6800 on sky130A (``tests/cases/beta.hex``) and 0x6343 on ihp-sg13g2 (``tests/cases/beta_ihp-sg13g2.hex``). On each kit CI reads it back with ``benches/rom_round_trip.tcl`` from the ``read`` bench at tt, checks that ``alo::cal::output`` maps all 4096 raw codes alike with the word read and the word stored, and that it is the word of the same CI run's ``linearity`` bench at tt. ``tests/round_trip.test`` covers the script.
   * - 9
     - The DAC had no input path, so every input converted to one code.
     - medium
     - Each bit has a fourth switch to ``vin``, and X and B are held at ``vcm`` while ``sample`` is high.
     - The ``linearity`` bench samples an input before it steps the bits. The ``convert`` bench samples and converts eight inputs from 0 to full scale on the extracted DAC, and its mean energy per conversion is the ``energy`` figure.
   * - 10
     - The numpy check reads only capacitors and misses the switches' junction capacitance at B.
     - medium
     - The check adds the junction capacitance or bounds it by a hand estimate.
     - ``check/dac_weights.py`` adds the junction and overlap of every switch on X and B from the kit's model cards for the drawn sizes (on ihp-sg13g2 they are about 8% of C_LS at B, not 0.5 to 0.7%), runs at every corner of both kits in CI, and stays within 2% of the bench's weights, margin and alpha and within 0.002 of C_PB/C_LS. ``tests/numpy_check.test`` shows that two swapped bits, a halved unit and a doubled weight fail.
   * - 11
     - A square Ca has another perimeter-to-area ratio than the unit, so alpha moves between the kit's capacitor corners.
     - medium
     - Ca is drawn with the unit's perimeter-to-area ratio, clamped at the kit's minimum side.
     - ``tests/sizing.test`` checks the shape. The ``linearity`` bench reports ``alpha`` and ``frac_q`` at every corner and in every Monte Carlo sample. On ihp-sg13g2 frac(Q) runs from 0.41 to 0.64 over the corners, because the junctions of the widened gate at B move C_PB/C_LS from 13.3% to 15.8%, and the 60 fF unit passes over the whole period.
   * - 12
     - A floating-point floor at an integer S_m created hundreds of missing codes in a probe.
     - high
     - The normalization runs in exact integer arithmetic.
     - ``tests/hbrm.test`` (``integer-1.1``, ``integer-1.2``, ``loop-1.4``) at an integer S_m and at S_m = 64.

Cases from the second review
----------------------------

A second reading of the plan raised four cases, numbered 13 to 16 as in the review. Each was checked with the shortest simulation that shows it, or is held in ``signoff/pending`` where its part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 32

   * - #
     - case
     - result
     - fix and cover
   * - 13
     - Sampling the input on the LSB array as well leaves B near 1.7 V after the bottom plates return to ``vcm`` (input 0.03 V), and the following LSB steps push it past ``vdd``.
     - Held for the plan. On the schematic netlist at tt, B settled at 1.738 V with every bit sampling the input, against 0.934 V with the fix.
     - The LSB array's input leg is tied to ``vcm`` inside ``bridge_dac``, so only the MSB array samples ``vin``. The row ``bridge_rails`` of ``signoff/alocap_sky130A.toml`` checks that B keeps inside the supply after an input at either end of the range and one LSB step.
   * - 14
     - The plan's SAR loop runs 11 decisions over 11 weights, while the Vcm-based sequence takes 12 decisions, so the stored S_m and the HBRM window would belong to another converter.
     - Held for the plan. With 12 decisions the raw code has 12 bits, an MSB segment holds about 2Q = 50 raw codes, and S_m does not fit Q5.11.
     - ``alo::cal::sar_vcm`` runs the 12 decisions (n = 12, i = 6), the window runs from 2058 to 2121, S_m is stored as Q7.9, and the output is the 11-bit code. ``tests/hbrm.test`` follows one conversion decision by decision against the residues written in the test (``loop-1.1``) and checks that ideal weights give every raw code and D = raw code / 2 (``loop-1.3``, ``loop-1.4``). The ``linearity`` post script and the study run the same loop, on both kits' extracted DACs.
   * - 15
     - A ROM output latch that stays open while ``clk`` is held high lets a leaking bitline of a read 1 turn ``q`` to 0.
     - The latch closes on its self-timed strobe.
     - The latch must close on a self-timed strobe inside the 10 ns window whatever ``clk`` does, and the ``read`` bench must hold ``clk`` high for microseconds at ff_hot and count any change of ``q``. On both kits the strobe closes five skewed delay stages after it opens and ends the read (row ``rom_strobe``), and the ``read`` bench reads word 15 with ``clk`` held high for 2 us at every corner, ff_hot among them, counting any change of ``q`` as an error (row ``rom_pattern``). Bitline 1, the single 1 among seven programmed cells, is read there. Since the repair of findings 33 and 34 the wordline is off and the bitlines precharge once the strobe has closed, so a held ``clk`` no longer leaves the bitline to its leakage.
   * - 16
     - A standard-Vt ``vin`` gate is almost off at mid-supply at ss, low VDD and -40 C, and no figure checks that the input is acquired.
     - Held for the plan. ``benches/switch_ron.spice`` gives 1.27 Mohm um for a standard-Vt transmission gate at ss, 1.62 V and -40 C, against 28.1 kohm um for the LVT pair.
     - The ``vin`` gates are sized at ss, low VDD and -40 C for a 20 ns sample time, LVT on sky130A and widened ``sg13_lv`` gates at 0.25 um on ihp-sg13g2, by a rule with a margin of 1.2 that the measured acquisition supports (0.028 LSB at ss_cold on ihp-sg13g2 at reltol 1e-5, ``doc/study.md``). The ``convert`` bench samples mid-supply for 20 ns right after a full-scale conversion and compares X with a 1 us sample, and the own row ``acquire`` bounds the error at 0.5 LSB at every corner of both kits.

Cases from the review of the 12-decision conversion
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 32

   * - #
     - case
     - result
     - fix and cover
   * - 17
     - Each carry leaves two partial raw codes. HBRM counts a partial code whole from a width of about 0.4, so S_m comes out high by up to 2(1 - frac(Q)), and the plain mapping then fails the Monte Carlo rows in some samples.
     - Held. The study's sweep shows the band of frac(Q) where every sample meets every row, and the S_m bias against 2Q at each point.
     - The clamped, centre-referenced output mapping (``alo::cal::output``), and Ca set from the sweep so that frac(Q) sits inside the band at every corner and in every sample (``doc/study.md``), on sky130A at alpha 1.27 and on ihp-sg13g2 at alpha 1.339 (frac(Q) 0.460 at tt, ``signoff sim`` of the ``linearity`` bench on the DAC of commit e03c42b, chosen by the carry's window on 400 extracted dies; before that alpha 1.328 and 0.647, CI run of commit 06e47ad, and alpha 1.313 and 0.636 with the gates at 0.13 um). Rows ``missing_codes_mc``, ``dnl_mc`` and ``inl_mc`` of both configurations.
   * - 18
     - With Ca at Ca_ideal every window code is hit and S_m is about 64, so each carry gives two wide codes and ``spec:dnl`` does not catch the fault at the drawn C_PB.
     - Held. The fault gives a DNL of 0.31 LSB at tt (C_PB/C_LS 3.8%).
     - On sky130A the fault ``ca_at_ideal`` names ``spec:ratio_margin`` only (margin 0.987), and the DNL part is listed in ``tests/misses``. On ihp-sg13g2, while the drawn C_PB/C_LS was about 14%, a second entry ``ca_at_ideal_dnl`` named ``spec:dnl`` as the plan expects above 6%, and in the CI run of commit 1bc1235 the fault gave a margin of 0.896 to 0.903 and a DNL of 1.53 to 1.64 LSB there. With the mid-supply gates at 0.25 um C_PB/C_LS is 3.4 to 4.0%, the fault gives a DNL of 0.139 to 0.167 LSB and a margin of 0.992, so ``ca_at_ideal`` on ``spec:ratio_margin`` carries it on both kits, the second entry was taken out, and its DNL part is listed in ``tests/misses`` as on sky130A.
   * - 19
     - The carry codes (M 31, L 63) and (M 32, L 0) never occur above alpha 1, and their step is mostly the LSB array's swing.
     - Held for the plan.
     - The ``linearity`` bench sets M = 31 and M = 32 at L = 32, and the own row ``carry_step`` bounds the difference from the weights' prediction at 0.25 LSB. Single-bit steps from ``vcm`` to ``vrefp`` missed that bound (0.30 LSB at tt after 5 ns of settling, 0.51 LSB at ff_hot), so the bench now measures each weight as a settled flip from ``vrefn`` to ``vrefp`` (``doc/study.md``).
   * - 20
     - With frac(Q) below about 0.5 the plain mapping puts a segment's bottom code below the previous segment's top code, so the output steps back at every carry while DNL stays small.
     - Held. ``tests/hbrm.test`` (``partial-2.1``) counts at least 60 reversals for frac(Q) 0.1 with the plain mapping and none with the clamped one (``partial-1.*``).
     - The clamped mapping, the ``reversals`` figure of the post script, and the own rows ``monotonic`` and ``monotonic_mc``.
   * - 21
     - The CI budget counted no fault runs, which re-extract their layouts and simulate their rows at every corner.
     - Held. Each fault run re-extracts the DAC and simulates its row at four corners.
     - CI time on 2 cores is measured with every issue and given in its closing note.

Cases found while drawing the DAC on ihp-sg13g2
-----------------------------------------------

These cases came up in the work on the second kit, and each has a fix or an open row.

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 32

   * - #
     - case
     - result
     - fix and cover
   * - 22
     - A generator called from ``tclsh`` without ``-kit`` drew on sky130A whatever ``alo::kit`` had set, because the batch Magic script did not set the kit.
     - Found when the first ihp-sg13g2 cell landed in ``build/sky130A``.
     - The batch script sets the caller's kit. ``tests/kits.test`` (``current-kit``) draws a cell after ``alo::kit ihp-sg13g2`` and checks where it lands, and (``magic-shell-*``) compares a cell drawn inside Magic with the kit's magicrc against the same cell drawn from ``tclsh`` on each kit.
   * - 23
     - The gates near mid-supply, widened for ss, 1.08 V and -40 C on ihp-sg13g2, put 950 fF on X and about 200 fF on B. Their junctions leak into the floating X and B at 125 C, 144 uV in a 15 ns state at ff_hot.
     - The flips of the ``linearity`` bench took the drift into every step, which gave a DNL of 1.93 LSB and a carry step error of 1.87 LSB at ff_hot.
     - The bench reads the drift of X and B with every plate at ``vcm`` before the first bit and after the last and removes it from each step. With the widened gates at 0.13 um every linearity row was met on ihp-sg13g2 but ``carry_step`` at ff_hot (0.42 LSB). With them drawn at 0.25 um, 5.5 times narrower, the drift of X is 32 uV a state at ff_hot and ``carry_step`` is met at every corner (0.029 to 0.075 LSB, CI run of commit 06e47ad), so its pending row was dropped (``doc/study.md``, section Carry codes on ihp-sg13g2). The drift acts on a conversion as droop. The ``convert`` bench sees it in the MSB step's final value, which it takes at decision 2. The acquisition error of ihp-sg13g2 at ff_hot comes from the off ``vin`` gates (finding 26).
   * - 24
     - The cross-kit netlists could drift apart, because each kit's cells are drawn by the same code with different rules, sizes and layers.
     - Held as a risk.
     - ``tests/kits.test`` draws the whole DAC and the whole ROM on both kits with one call each and checks that every cell holds the same devices on the same nets, apart from the kit's device names, finger counts and sizes. A netlist with two reference nets swapped, a unit moved to another bit or a ROM cell cut off its bitline is told apart.

Cases found by the conversion bench
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 32

   * - #
     - case
     - result
     - fix and cover
   * - 25
     - The ``vrefp`` and ``vrefn`` switches are sized for the MIM unit alone, but on ihp-sg13g2 each bottom plate also carries 1.6 to 1.7 times its MIM in wiring and in the junctions and overlap of the ``vin`` and ``vcm`` gates widened for the cold corner (27.4 um a device and unit). The stepped plate swings that load through its reference switch.
     - The MSB step settles in 5.58 ns (ff_hot) to 9.59 ns (ss_hot) on ihp-sg13g2, against 5 ns, in the CI run of commit f68cba0. The hand figure of the sizing (2.59 ns at ss_cold) misses the bench's 8.38 ns by a factor of 3.2, and the same figure with the extracted plate load (6.33 ns) comes within 32%. sky130A, whose plates carry 0.34 to 0.39 of their MIM, meets the row at every corner (2.45 to 4.05 ns).
     - ``alo::dac::plate_sizing`` widens each bit's reference switches by 1 + 2k, with k from the widths the bit draws and a load per um of switch width and a route load in each kit file, which ``check/plate_load.py`` fits to the extracted plates. On ihp-sg13g2 bit 10's ``vrefp`` went from 13.4 to 62.3 um and the one-unit bits' from 0.48 to 2.76 um. The MSB step settles in 2.48 to 3.44 ns on ihp-sg13g2 and 1.34 to 2.23 ns on sky130A (CI run of commit ee76036). ``tests/sizing.test`` compares bit 10's k and ``vrefp`` width with a hand calculation on each kit and checks the 1 + 2k factor, and ``tests/plate_load.test`` the fit. At ss_hot on ihp-sg13g2 the wiring resistance of the rails and routes now sets 1.5 ns of the 3.44 ns (``doc/study.md``, section Settling against the hand figure).
   * - 26
     - At 125 C the off ``vin`` gates, 27.4 um a device and unit on ihp-sg13g2, leak enough onto the bottom plates that a plate held at ``vcm`` moves by a third of a millivolt when the input moves while a conversion is on.
     - A probe of the ff_hot ``convert`` run found both mid-supply samples acquired within 1 uV, and the long-sampled reference conversion, whose input moves on to 0 V during its hold, 0.224 mV (0.458 LSB) apart at decision 1. With the input held until the reference's decision the figure was 0.006 LSB. An operating point at ff_hot puts about half of the plates' 307 uV offset in the extracted ``vcm`` rail and half in their ``vcm`` gates and wiring.
     - The mid-supply gates of ihp-sg13g2 are drawn at 0.25 um and the sampling rule gives the ``vin`` gates 0.4 of the time at a margin of 1.2, so bit 10's ``vin`` gates are 80 um a device against 877 um. The plates' offset fell to 128 uV and the acquisition at ff_hot to 0.182 LSB (0.183 LSB at reltol 1e-5 and 0.002 LSB with the input held, CI run of commit 06e47ad and its trace in ``doc/study.md``, section Acquisition at ff_hot on ihp-sg13g2). The own row ``acquire`` goes on bounding it, with ``crossing_acquire_ff_low`` at 1.08 V (finding 31).
   * - 36
     - Off gates' leakage held plates short of their reference at ff_hot; steps up and down differed.
     - sky130A: 2 missing codes, DNL 2.19 LSB at the main carry.
     - Low-leakage PMOS on sky130A, wider ``vrefn`` on ihp-sg13g2; ``linearity`` takes both steps.
   * - 37
     - The README omitted the reference levels and that ``linearity`` figures assume an ideally sampled input.
     - Closed-loop sweep at tt: offset 11 to 13 LSB (sky130A), no bow beyond rounding.
     - README, sections Bridge DAC ports and Calibration.

Cases found by the Monte Carlo run
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 32

   * - #
     - case
     - result
     - fix and cover
   * - 27
     - HBRM measures one segment width for every MSB segment, so a die whose bit 10 weighs too little or too much against bits 9 to 5 keeps a short or a long carry from M = 31 to M = 32.
     - In ``make mc N=200`` on ihp-sg13g2 at commit ee76036, sample 65 has a carry of 30.24 codes of D (3.1 sigma below the mean), 2 missing codes and a DNL of 1.000 LSB. The other 199 dies and the 30 sign-off samples meet every row, and all 200 sky130A dies do. At commit 06e47ad, with the gates at 0.25 um, the carry's mean moved from 31.54 to 32.14 codes at the same spread (0.42 codes), no die has a missing code, and four dies have a long carry (33.17 to 33.27 codes) and a DNL of 0.954 to 1.121 LSB, so the dnl rows hold in 196 of 200. Sample 65 is another die under the same seed now (carry 32.49 codes, DNL 0.372 LSB).
     - Ca of ihp-sg13g2 set on the extracted dies: a sweep of frac(Q) on the measured weights of two draws of 200 dies (``make fracq``, ``benches/fracq_sweep.tcl``) puts the window of the dnl rows at 30.35 to 33.29 codes at frac(Q) 0.45, against 30.11 to 33.05 at the former 0.65, and the DAC is drawn at alpha 1.339 (frac(Q) 0.460 at tt, ROM words 0x6343 and 0xAB). Both draws of 200 dies (seeds 0 and 7, ``make mc N=200 SEED=S`` at commit e03c42b) meet every row on both kits, where ihp-sg13g2 held the dnl rows in 196 and 199 of 200. Still open: on ihp-sg13g2 the long edge lies 2.99 sigma from the carry's mean, because the window's middle sits below the mean wherever HBRM's S_m keeps clear of 49; sky130A's carry at ff_hot, 0.54 codes short then, is finding 36. The segment-wise calibrator, still to be compared with HBRM (``signoff/pending``), corrects each segment. ``doc/study.md`` (sections Monte Carlo of the linearity bench and The carry's window and frac(Q)) gives the runs. The 30 sign-off samples meet every row on both kits.

Cases from the review of the views, the layout check, the crossings and the CI budget
-------------------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 32

   * - #
     - case
     - result
     - fix and cover
   * - 28
     - A ``models`` configuration for the ROM can't include the kit's locked limits (kind ``analog``), and without a locked file of its own name its corners are its own, so a corner could be dropped unseen.
     - The lock holds ``signoff/alocap_rom_sky130A.limits.toml`` (kind ``models``, the four corners with their Liberty files). Severity high.
     - ``signoff/alocap_rom_sky130A.toml`` includes it and adds the cell, the Verilog and ``parasitics = "c"``. CI runs its ``lock`` and ``liberty`` checks: the lock check passed (3 of 3) and ``liberty`` read all four corners (29 of 29) on the working tree of the commit that built the views. ihp-sg13g2 has no such configuration yet (``signoff/pending``).
   * - 29
     - CI took 41 to 52 minutes on 2 cores before the views, and the ``models`` checks were counted at about 70 short transients a corner.
     - A first run of ``signoff/alocap_rom_sky130A.toml`` with a draft Liberty at tt alone took 232 minutes of CPU and 55 minutes on 8 cores: ``logic`` 395 s, ``arcs`` about 590 transients of 10 to 20 s, since every side state of each arc is simulated at trtol 0.15. Severity high.
     - The budget starts from the measured time (closing notes give every configuration's time). The whole ``models`` configuration can't fit in CI, so CI runs its ``lock`` and ``liberty`` checks, ``benches/lib_vs_read.tcl`` compares the Liberty's clk-to-q delay at tt with the ``read`` bench's ``access_ns`` of the same run within 10% (-0.8% at tt, ``doc/study.md``, section Views of the ROM), and ``make views-signoff`` runs it whole outside CI; the row ``alocap:views:rom_models_ci`` of ``signoff/pending`` says so. With the committed Liberty the whole run took 71 minutes on 6 cores, with ``logic`` 64 of 64 and ``arcs`` 395 of 396 (the leakage run of ss_hot was killed for memory, ``doc/study.md``). No bench time, corner, sample or row was cut.
   * - 31
     - ``acquire`` was 0.468 LSB at ff_hot on ihp-sg13g2, and ``vrefp`` follows the supply, so at ff, 125 C and 1.08 V the LSB is 18% smaller and the same leakage offset reads more. The crossings ran only ``linearity`` for the DAC.
     - ``signoff sim signoff/alocap_ihp-sg13g2.toml convert --corner ff_hot --at vdd=1.08`` gave 0.529 LSB at commit c0610ae, over the 0.5 LSB of the row.
     - Mended with finding 26: the same run gives 0.255 LSB at commit 06e47ad (0.241 LSB at reltol 1e-5), and the own row ``crossing_acquire_ff_low`` of ``signoff/alocap_ihp-sg13g2.toml`` (``corners = ["ff_hot"]``, ``at = {vdd = 1.08}``) holds it in CI. On sky130A the same crossing at 1.62 V gives 0.004 LSB, which the study records without a row.

Cases from the probe of the trim ROM
------------------------------------

A probe on the extracted ROM of the CI run of c0610ae (nine sky130A corners and four on ihp-sg13g2) found that the read depended on the ``clk`` waveform and the address timing in ways that the ``read`` bench never exercised. The repair is in commits e78867f, 9ce0fdd and 9c2348b, and its figures come from the CI run of 9c2348b and the runs named in ``doc/study.md`` (section Trim ROM).

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 32

   * - #
     - case
     - result
     - fix and cover
   * - 33
     - The strobe was made from delayed copies of ``clk``, and precharge started when ``clk`` and the strobe were both low. A short high time let precharge restore the bitlines before the latch opened, and a short low time swallowed the strobe.
     - Least high and low times of 3.5 and 2.0 ns at sky130A ss_cold and 4.0 and 2.5 ns at ihp-sg13g2 ss_hot. A 6 ns clock at 50% duty read every word as 0xFF at both slow corners. Severity high.
     - The read is timed from the rising edge alone: a short pulse sets a run latch, ``run`` runs the wordline and a chain of skewed delay stages, and the strobe's close resets the latch and starts precharge. The least high time is 0.5 ns, the least low time 1.0 ns and the least period 8 ns on both kits (README, section Trim ROM). The ``read`` bench reads word 3 with ``clk`` high for the least high time, word 6 after the least low time and the least period, and word 7 the least period after word 6 at 50% duty, at every corner and over the 30 mismatch samples, and counts a wrong bit in ``errors`` (row ``rom_pattern``). Runs of the same bench with each figure shortened bracket the limits the figures cover (``doc/study.md``, section Read timing).
   * - 34
     - The decoder gated ``clk`` with the address pins directly, so an address change 0.3 to 4 ns after the rising ``clk`` read the old word or the wired AND of two rows (0x58 for 0x5A).
     - A state machine that moves the address on the same edge as the read reads a wrong trim word with no sign of it. Severity high.
     - Four transparent latches hold ``a[3:0]``. They are open while ``clk`` and ``run`` are both low and close on the rising ``clk``, with a setup of 0.3 ns and a hold of 0.4 ns on both kits. The ``read`` bench moves the address to word 8 at the hold after word 7's rising ``clk`` (all four bits change) and brings word 12's address at the setup before its rising ``clk``, at every corner and over the 30 mismatch samples (row ``rom_pattern``).
   * - 35
     - The strobe opened 3.2 to 5.6 times the bitline's half-swing time after the rising ``clk``, so the delay chain set the access time.
     - Access 2.74 to 5.14 ns on sky130A and 3.31 to 5.58 ns on ihp-sg13g2 (CI run of 06e47ad). Severity low.
     - The strobe opens two skewed stages after ``run``, 1.27 to 1.75 times the slowest bitline's half-swing time over the corners of both kits, and the post script prints that ratio (``strobe_ratio``) with the half-swing time (``bl_half_ns``) at every corner. Access is now 1.80 to 3.60 ns on sky130A and 1.70 to 3.40 ns on ihp-sg13g2 (``doc/study.md``, section Figures per corner).
