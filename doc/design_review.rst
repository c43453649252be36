Design review findings
======================

The design review of the plan for the bridge DAC, the trim ROM and the HBRM engine gave twelve findings, a second reading gave four more (13 to 16), and a review of the 12-decision conversion gave five (17 to 21). The tables below list each finding with its severity, the fix that the design carries, and the test or run that covers it. A finding whose cover is not built yet says so, and its item stands in ``signoff/pending``.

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
     - The behavioural Monte Carlo in ``doc/study.md`` (section on choosing Ca and the unit) keeps the 20 fF unit and sets Ca. The rows ``missing_codes_mc``, ``dnl_mc`` and ``inl_mc`` of ``signoff/alocap_sky130A.toml`` run HBRM on each of 30 transistor-level mismatch samples and are met.
   * - 2
     - The sky130A MIM mismatch is 2.8 %/sqrt(um2) in ``libs.tech/ngspice`` and 0.47 %/sqrt(um2) in ``libs.tech/combined``, which sign-off simulates.
     - medium
     - Both figures are kept apart: the kit file records the sign-off figure, and the study reports both model sets.
     - ``doc/study.md`` gives the behavioural Monte Carlo with both model sets.
   * - 3
     - A standard-Vt ``vcm`` gate at mid-supply is almost off at ss, low VDD and -40 C, so the MSB step settles far too slowly there.
     - high
     - The ``vcm``, ``vin`` and top-plate gates are LVT transmission gates, sized at ss, 1.62 V and -40 C from measured on-resistance (``benches/switch_ron.spice``, table in ``doc/study.md``).
     - ``benches/switch_ron.spice`` gives the resistances the sizing uses. The ``settle`` row at ss_cold needs the ``convert`` bench, which is not built yet.
   * - 4
     - With Ca drawn at Ca_ideal (alpha 1), HBRM counts the wide code as 1, so nothing is corrected and spec:dnl fails only above about 3% C_PB/C_LS.
     - high
     - spec:ratio_margin carries the fault, and the DNL part is listed as a miss with its figure where it is not caught.
     - The fault ``ca_at_ideal`` (``tests/faults/ca_at_ideal.patch``) fails ``spec:ratio_margin``. Its DNL stays under the limit with the extracted C_PB, so that part is listed in ``tests/misses`` with the figure.
   * - 5
     - The plan's runs would take about 150 minutes on a 2-core machine.
     - high
     - One ``linearity`` bench of short transients serves weights, margin and C_PB; per-bench budgets are set.
     - CI time on 2 cores, measured with ``taskset -c 0,1 bash .ci/run`` and recorded with every issue. The CI run of commit 6c058e8 took 8.0 minutes on 2 cores, and that of commit f5537ca 2.8 minutes on 8, with a ``linearity`` run of 17 s on one core.
   * - 6
     - The HBRM window falls outside the 16 codes of the 4-bit example.
     - medium
     - The window offset is a parameter and the engine checks the window.
     - ``tests/hbrm.test``: the 4-bit example at offset 2 gives S_m = 3 and beta = 4/3 (``example-1.3``), and the window and stream checks (``window-1.*``, ``stream-1.*``) fail on a window outside the codes, on one that straddles no carry, on an empty window and on a short iteration.
   * - 7
     - A ROM latch that is open through evaluation shows false ones, and one that closes on the precharge edge races the bitline.
     - medium
     - The latch opens on a delayed sense strobe and closes before precharge.
     - Not covered yet (trim ROM).
   * - 8
     - beta stored as Q2.14 turns an integer step sum into 25.9999, which moves every segment down one code.
     - medium
     - The ROM stores S_m as Q7.9, and the binding figures use each die's own S_m rounded to Q7.9.
     - ``tests/hbrm.test`` (``q79-1.*``, ``integer-1.*``) checks the rounding and that an integer S_m stays exact. The ``linearity`` post script maps the ramp with the rounded word. The round trip through the ROM is not built yet (trim ROM).
   * - 9
     - The DAC had no input path, so every input converted to one code.
     - medium
     - Each bit has a fourth switch to ``vin``, and X and B are held at ``vcm`` while ``sample`` is high.
     - The ``linearity`` bench samples an input before it steps the bits. The ``convert`` bench at several inputs is not built yet.
   * - 10
     - The numpy check reads only capacitors and misses the switches' junction capacitance at B.
     - medium
     - The check adds the junction capacitance or bounds it by a hand estimate.
     - Not covered yet (numpy check).
   * - 11
     - A square Ca has another perimeter-to-area ratio than the unit, so alpha moves between the kit's capacitor corners.
     - medium
     - Ca is drawn with the unit's perimeter-to-area ratio, clamped at the kit's minimum side.
     - ``tests/sizing.test`` checks the shape. The ``linearity`` bench reports ``alpha`` and ``frac_q`` at every corner and in every Monte Carlo sample.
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
     - ``alo::cal::sar_vcm`` runs the 12 decisions (n = 12, i = 6), the window runs from 2058 to 2121, S_m is stored as Q7.9, and the output is the 11-bit code. ``tests/hbrm.test`` follows one conversion decision by decision against the residues written in the test (``loop-1.1``) and checks that ideal weights give every raw code and D = raw code / 2 (``loop-1.3``, ``loop-1.4``). The ``linearity`` post script and the study run the same loop.
   * - 15
     - A ROM output latch that stays open while ``clk`` is held high lets a leaking bitline of a read 1 turn ``q`` to 0.
     - Not built yet (trim ROM).
     - The latch must close on a self-timed strobe inside the 10 ns window whatever ``clk`` does, and the ``read`` bench must hold ``clk`` high for microseconds at ff_hot and count any change of ``q``. The case stands in the pending rows of the ROM.
   * - 16
     - A standard-Vt ``vin`` gate is almost off at mid-supply at ss, low VDD and -40 C, and no figure checks that the input is acquired.
     - Held for the plan. ``benches/switch_ron.spice`` gives 1.27 Mohm um for a standard-Vt transmission gate at ss, 1.62 V and -40 C, against 28.1 kohm um for the LVT pair.
     - The ``vin`` gates are LVT transmission gates sized at ss, 1.62 V and -40 C for a 20 ns sample time (``doc/study.md``). The acquisition check belongs to the ``convert`` bench, which is not built yet, and stands with the pending row of the ``settle`` figure.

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
     - The clamped, centre-referenced output mapping (``alo::cal::output``), and Ca set from the sweep so that frac(Q) sits inside the band at every corner and in every sample (``doc/study.md``). Rows ``missing_codes_mc``, ``dnl_mc`` and ``inl_mc``.
   * - 18
     - With Ca at Ca_ideal every window code is hit and S_m is about 64, so each carry gives two wide codes and ``spec:dnl`` does not catch the fault at the drawn C_PB.
     - Held. The fault gives a DNL of 0.31 LSB at tt (C_PB/C_LS 3.8%).
     - The fault ``ca_at_ideal`` names ``spec:ratio_margin`` only (margin 0.987), and the DNL part is listed in ``tests/misses``.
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
