Design review
=============

The plan of Alotone was reviewed before design work by reviewers who had no part in it, and a second reading of the plan and the specification followed. The table keeps every finding that held, with its fix and the test or run that now covers it. Figures marked *run fcc598f* come from ``signoff run signoff/alotone.toml`` and ``signoff run signoff/alotone_core.toml`` in ``make check`` on a clean clone of commit fcc598f, after the tape-out repairs, with every row on ``alotone_core`` simulated on the extracted core at every corner. Figures marked *run 1870504* come from ``signoff run signoff/alotone.toml`` and ``signoff run signoff/alotone_core.toml`` on commit 1870504, with every row on ``alotone_core`` simulated on the extracted core at every corner. Figures marked *run 3aea77f* come from the same two runs on commit 3aea77f, which added the model bench and the second circuit fault. Figures marked *run 4e7690f* come from the earlier run of the schematic with estimated wire loads, and are kept where no later run repeats them. Figures marked *sim* come from ``signoff sim signoff/alotone.toml BENCH --corner CORNER`` on the commit named. Scratch runs are named as such.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 20 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Figure
   * - R1
     - ngspice here has no FFTW, so ``fft`` zero-pads and windows. An ideal two-tone on a 10 ps grid read IM3 of −13 to −20 dBc.
     - blocker
     - The last 100 ns is linearized onto exactly 2048 points, ``specwindow`` is none, and bins 197, 199, 201 and 203 are read by index. A padded record or a missing bin fails.
     - tcltest ``ngspice-*`` in ``tests/ngspice.test`` (pure two-tone through the real ngspice path) and the cubic, order and missing-spectrum cases.
     - Pure two-tone: IM3 about −229 dBc, tones 0.003 dB low. Cubic: IM3 within 0.035 dB of the analytic value.
   * - R2
     - npn13G2 beta is about 740, so branch A alone reaches about −43.5 dBc and a −46 dBc budget would sit only 2.5 dB below the reference.
     - major
     - Typical IM3 budget of −50 dBc or better. Beta of about 740 is used for base currents.
     - twotone and reference benches at tt.
     - run fcc598f: IM3 −55.72 dBc at tt, 16.26 dB better than the reference build.
   * - R3
     - A decoupled bias line that is at most 30 Ω at 20 MHz is a few ohms at 2 GHz and loads the base drive.
     - major
     - Both impedances come from the helper loop, with no capacitor on the line. The first cells built this way missed both and undid the cancellation (N1), so the loop now has a zero at the CinA pole and larger helpers (doc/notes/bias-loop-compensation.md).
     - ``bias_z`` bench (each cell alone, branch base current drawn through a bench choke) at every corner, rows ``bias_a_*`` and ``bias_b_*``. sparam bench.
     - run fcc598f: at most 28.6 Ω (A) and 29.5 Ω (B) at 20 MHz, at least 325 Ω at 2 and 4 GHz. S21 18.59 dB at tt, 16.89 dB at ss_hot. At the crossing of fast HBTs with slow passives bias line A reads 39.1 Ω at 20 MHz (doc/crossings.md, on bias cell A's schematic, listed in ``signoff/pending``).
   * - R4
     - The trap on the input node defeats a series-L, shunt-C match, leaving S11 near −4 dB.
     - blocker for the S11 stretch row
     - A shunt inductor from IN to ground absorbs the trap at 2 GHz and a series inductor completes the match.
     - sparam bench, every corner.
     - run fcc598f: S11 −24.7 dB at tt, at most −14.5 dB (ff_cold). The S11 stretch row is met at every corner (R17).
   * - R5
     - At ss_hot the cascode base sags under its base current and quasi-saturates the input devices.
     - major
     - First a divider of 68 Ω over 305 Ω (55 Ω Thevenin) with a four-unit foot switch (R16, doc/notes/cascode-base-sag.md), since the tape-out repairs the npn13G2 shunt regulator of R21 and R30, with 19 pF of decoupling.
     - compress bench at every corner, printing the cascode base at the 1 dB point, its sag and the least Vce. Row ``cascode_base_sag`` (at most 30 mV, every corner).
     - run fcc598f: sag 8.1 mV (tt), 3.1 mV (ss_cold), 8.5 mV (ss_hot), 7.6 mV (ff_cold). OP1dB at least +10.78 dBm (ss_cold).
   * - R6
     - With LT = 1 nH and CT = 1.58 pF the trap detunes at the cap corners to 2.8 to 3.3 Ω.
     - major
     - LT = 0.7 nH, CT = 2.26 pF.
     - sparam bench prints the trap's and the input node's greatest abs(Z) from 3.98 to 4.02 GHz at every corner. Row ``trap_impedance`` (at most 3 Ω). twotone at ff_cold.
     - run fcc598f (trap inductor at Q 12 at 4 GHz, R18): trap 1.56 Ω at tt, 2.45 Ω at ss_cold, 2.46 Ω at ss_hot, 2.44 Ω at ff_cold. IM3 at ff_cold −56.45 dBc.
   * - R7
     - EN low leaves the mirrors on while the references are present (about 29 mW).
     - major
     - An npn13G2 inverter gives ENB, which drives a clamp on each reference node.
     - disable bench at every corner, rows ``disable_current`` (at most 100 µA) and ``disable_isolation`` (at most −20 dB).
     - run fcc598f: 22.7 to 34.1 µA, S21 −57.3 to −57.6 dB on the extracted core of the repaired layout (−67.6 to −68.1 dB on the first drawn core in run 1870504, −97 to −100 dB on the schematic in run 4e7690f). The first clamps failed at ss_hot (doc/notes/disable-clamp-ss-hot.md).
   * - R8
     - The gain budget was 6 to 11 dB low, so the stability budget was set for a weaker amplifier.
     - major
     - S21 budget of 18 to 22 dB at tt, up to 7 dB of resistive stabilisation (Rstab of 190 Ω at IN).
     - sparam and stability benches at every corner, with the frequency of the least K.
     - run fcc598f: K at least 11.9 (ff_cold), greatest abs(Δ) 0.978 (ff_cold).
   * - R9
     - PTAT bias holds neither F nor IM3 in dBc, so ss_cold binds IM3.
     - major
     - Branch B has the same share of re as branch A (14 units, doc/split.md). RB, first 1.63 Ω, is 5.07 Ω with its metal since the drawn core, where IM3 was better at every corner (doc/notes/branch-b-degeneration.md).
     - twotone at ss_cold and ff_cold, and the reference build at ss_cold as a record.
     - run fcc598f: ss_cold −49.14 dBc, ff_cold −56.45 dBc. Reference build at ss_cold: −34.8 dBc, 13.0 dB worse than the amplifier (sim, reference bench at ss_cold on commit 4e7690f's cells, not repeated since).
   * - R10
     - The output chain at ss_cold was budgeted at 0.4 dB of loss and 50 mV of drop, leaving 0.3 dB of P1dB margin.
     - major
     - Budget of 0.6 dB and 60 mV, collector load near 22 Ω.
     - compress bench at ss_cold.
     - run fcc598f: OP1dB +10.78 dBm at ss_cold.

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 20 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Figure
   * - S1
     - The reference bases see the RF on the bias line, so the loop holds the average current and stops the class-AB rise.
     - major
     - The reference bases take the bias line through a 0.7 GHz RC low-pass, and the RF base is fed from the line unfiltered.
     - compress bench at ss_cold, which logs the supply current of each step. A scratch transient of bias_a with branch A at ss_cold, with and without the filter.
     - run fcc598f: at ss_cold the supply current rises from 13.5 mA in small signal to 39.0 mA at the last step of the drive sweep. Scratch run on commit 4e7690f's cells: branch A rises 42 % with the filter and 3 % without it at the same drive.
   * - S2
     - Kind models alone lets extracted rows pass on schematics with no DRC or LVS.
     - major
     - A configuration of kind analog for the drawn core, holding every extracted row.
     - ``signoff/alotone_core.toml`` (kind analog): zero DRC errors, LVS match, ``s21`` on the extraction at every corner, and the planted layout fault. In ``signoff/alotone.toml`` every row on ``alotone_core`` simulates the extraction.
     - run fcc598f: SIGNOFF PASS for the core, S21 16.89 to 19.96 dB on the extraction.
   * - S3
     - The bias loops can have little phase margin when CinA and Lsh load the bias line.
     - major
     - A zero in each cell's compensation at the CinA pole, and a PTAT sink on bias_b's line.
     - ``bias_loop`` bench: loop gain from Blackman's ratio of each reference pin's impedance with the loop running and with the mirror nulled, in the whole amplifier at every corner. Rows ``bias_a_phase_margin`` and ``bias_b_phase_margin`` (at least 45°).
     - run fcc598f (extracted core): A 50.9 to 53.8°, B 51.4 to 55.3°. The first extraction had lost 2 to 6° to coupling between the bias cells (doc/notes/bias-loop-extracted.md). On the schematic of commit 4e7690f a Middlebrook injection in a scratch copy read about 2° less than Blackman's ratio.
   * - S4
     - A model with one constant c3 only repeats its gain curve over frequency.
     - major
     - The model fits a complex G and c3 at 1.8 and 2.2 GHz and interpolates them, \|G\| in dB with its phase and c3 in its real and imaginary parts (R14).
     - ``make model-sweeps``: gain and OIP3 of the model from 1.8 to 2.2 GHz against transistor two-tones at 1.8, 2.0 and 2.2 GHz (doc/model_sweeps.md).
     - ``make model-sweeps`` on commit ac36def, with the model fitted in run fcc598f, at tt: OIP3 +29.2, +24.9 and +23.0 dBm (transistors) at 1.8, 2.0 and 2.2 GHz, the model within 0.32 dB at all three.

Review of the drawn-core plan and the first cut
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 20 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Figure
   * - R11
     - With the core two levels down in the decks, probes of its inner nets are not rewritten on the extraction, so compress and bias_loop lose their rows.
     - blocker
     - Every bench instantiates ``alotone_core`` and ``alotone_networks`` itself and probes ``xcore.*``. Every probed branch A emitter is labelled in the layout.
     - compress and bias_loop at tt on the extraction before the closing run, then every corner in the closing run.
     - sim on commit 335a660: OP1dB +12.4 dBm, sag 23.3 mV, loop margins 46.8° (A) and 46.0° (B), every row with a value. run fcc598f: every row of both benches has a value at every corner.
   * - R12
     - A circuit fault inside the drawn core changes nothing that is simulated, because rows read the extraction.
     - major
     - The first circuit fault sits in the external networks (trap inductor at 7 nH, ``tests/cases/fault_trap_inductor.patch``). The second, which moves the model, patches the core's cell and its layout script alike and rebuilds with ``make layout`` (bias B's ballast wired to branch A's base, ``tests/cases/fault_bias_b_to_branch_a.patch``). The layout fault patches the layout script alone (one branch A emitter link left out, ``tests/cases/fault_layout_ballast_open.patch``).
     - faults group of both ``signoff run`` configurations.
     - run fcc598f: trap fault caught by ``trap_impedance`` (159.4 to 162.6 Ω at every corner). Bias B fault caught by ``model_oip3_target`` (model OIP3 +14.59 to +18.34 dBm at every corner). Layout fault caught by LVS (61 nets in the layout, 60 in the schematic).
   * - R13
     - Bias-line rows measured inside the core read CinA and the trap, about 10 Ω whatever the bias cell does.
     - major
     - The bias-line rows stay on the bias cells' schematics, and the README's table marks them schematic and says why.
     - bias_z bench at every corner.
     - run fcc598f: at most 28.6 Ω (A) and 29.5 Ω (B) at 20 MHz, at least 325 Ω at 2 and 4 GHz.
   * - R14
     - The model rows can fail only through their own fit.
     - major
     - The model bench fits G and c3 from two-tone runs at 1.8 and 2.2 GHz and compares the model with a two-tone run at 2.0 GHz on the specification's drive, so ``model_oip3`` is a prediction. The rows ``model_gain`` (at least 12 dB) and ``model_oip3_target`` (at least +20 dBm) hold the model's own figures at every corner. The bench includes ``$SIGNOFF_NETLIST`` right after the title line, drops the decks' own include of the core, and fails on "redefinition" in an ngspice log.
     - model bench at every corner, and the bias B fault of R12.
     - run fcc598f: OIP3 error 0.32 dB at tt (0.43, 0.75 and 0.70 dB at ss_cold, ss_hot and ff_cold, printed but not judged). Model gain 16.4 to 19.7 dB, model OIP3 +22.0 to +25.2 dBm. Under the bias B fault the model's OIP3 fell to +14.6 to +18.3 dBm.
   * - R15
     - RB is as small as its wiring, and the extraction carries no wire resistance.
     - medium
     - Branch B's emitter net runs on an 8 µm TopMetal1 strip and RB's return stacks onto the TopMetal2 ground point. doc/layout.md counts 0.77 Ω in RB's path, 0.66 Ω in rr's and 0.88 Ω in each branch A ballast's. RB and rr are drawn smaller by their metal.
     - The count in doc/layout.md, and twotone at tt on scratch copies of commit 855a257 with RB and rr drawn to include the counted metal.
     - IM3 at tt: −58.7 dBc as drawn, −58.9 dBc with the counted metal (what the silicon should see), −59.4 dBc had RB not been reduced. With the split's 1.63 Ω the same comparison gave −50.6 and −51.9 dBc, which led to the larger RB of R9.
   * - R16
     - The cascode-base-sag row ran only at ss_hot, where it passed, while tt gave 47 mV against 30 mV.
     - major
     - The row runs at every corner. The cascode's base-collector junctions conduct at the collector's trough, so the divider is 68 Ω over 305 Ω (55 Ω Thevenin) with a four-unit foot switch. The comment in ``cells/cascode.sp`` now names the junction current (doc/notes/cascode-base-sag.md). The divider has since given way to the shunt regulator of R21 and R30.
     - compress bench at every corner, row ``cascode_base_sag``.
     - run fcc598f: at most 8.5 mV (ss_hot).
   * - R17
     - The S11 stretch row missed at ff_cold (−9.86 dB) and stood on no list.
     - minor
     - Lser 3.2 nH and Lsh 2.2 nH, chosen on the extracted core for the best worst-case S11 (doc/notes/input-match-s11.md). A missed stretch row goes on ``signoff/pending``.
     - sparam bench at every corner, row ``s11_stretch``.
     - run fcc598f: −24.7 dB at tt, at most −14.5 dB (ff_cold).
   * - R18
     - The trap inductor had Q 24 at 4 GHz, where it works.
     - medium
     - Its series resistance is 1.466 Ω, Q 12 at 4 GHz. Every other inductor has Q 12 at 2 GHz.
     - sparam and twotone benches at every corner, rows ``trap_impedance``, ``s21`` and ``im3``.
     - run fcc598f: trap at most 2.46 Ω (ss_hot), S21 at least 16.89 dB, IM3 at most −49.14 dBc (ss_cold).
   * - R19
     - A note claimed branch A within −2.5 % of its ratio at every corner, unchecked at ss_hot.
     - minor
     - The quiescent bench prints both branch currents against their ratios, and doc/notes/mirror-self-heating.md gives what the run shows.
     - quiescent bench at every corner.
     - sim on commit 1870504: branch A −0.3 to +5.8 % of 12 × IREFA, branch B +1.9 to +8.8 % of 7 × IREFB, highest at ss_hot.

Review of the drawn core as a tape-out candidate, and of the plan for the later work
------------------------------------------------------------------------------------

R20 to R24 were found in a reading of the Magic script, the built GDS, the cells and the kit's process specification. R25 to R30 were found in a review of the plan for the gain trim, the model's second version and the differential version, and R26, R29 and R30 bind the repairs. Figures marked *run fcc598f* come from ``signoff run signoff/alotone.toml`` and ``signoff run signoff/alotone_core.toml`` in ``make check`` on a clean clone of commit fcc598f, with every row on ``alotone_core`` simulated on the extracted core at every corner.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 20 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Figure
   * - R20
     - Half of branch A reached the cascode through one 0.5 µm Metal3 strap with four-cut stacks, which carried about 13 mA at the 1 dB point against 1.0 mA and put about 11.8 Ω in series with half the branch. The cascode drops and the 2 µm COL bus were over their limits too.
     - blocker
     - A 2 µm Metal3 lane in each of the 14 column gaps joins both row buses to the cascode emitter bus, doubled on Metal4 above the upper row. Each cascode emitter drops through 9 Via2 cuts, the collectors rise on a Metal1 to TopMetal2 stack, and COL is a TopMetal2 bus. The collector path's resistance is counted in doc/layout.md (1.05 Ω for an upper-row unit, 1.75 Ω for a lower-row unit).
     - The project's current-density check, bench ``density``, row ``current_density`` (no violation, every corner), with the planted fault ``tests/cases/fault_layout_narrow_strap.patch``. twotone at tt.
     - run fcc598f: 0 violations at every corner. Worst on the collector path 0.96 of the limit (a Metal3 lane at 3.86 mA, ff_cold). With the planted narrow strap applied and the layout rebuilt, 1 violation at every corner, so it was caught. IM3 at tt −55.72 dBc (lower) and −62.68 dBc (upper), OIP3 +24.87 dBm.
   * - R21
     - The 4.5 mA divider of the cascode base ran on 0.24 to 0.5 µm metal, four to seven times over its limit, returned through about 57 Ω of trunk, and cost 8.1 mW.
     - blocker
     - The npn13G2 shunt regulator of R30 draws about 1.3 mA at tt. Its feed, VB bus, shunt stacks and foot switch are drawn for the core's whole supply current at the 1 dB point, and the foot returns on its own 6 µm TopMetal2 strap to the ground point (doc/layout.md, section Cascode base regulator).
     - ``density`` at every corner, row ``cascode_base_sag`` at every corner, row ``quiescent_power_target`` (at most 34 mW, tt).
     - run fcc598f: no violation on VCC, VB or the foot. Sag 8.1 mV (tt), 3.1 mV (ss_cold), 8.5 mV (ss_hot), 7.6 mV (ff_cold). Quiescent power 33.36 mW at tt, 38.86 mW with the divider.
   * - R22
     - At the 1 dB point a cascode unit of 20 peaked near 4.4 mA at ff_cold against ICMAX of 3.5 mA, and its Vce passed BVceo with no row on either.
     - major
     - 28 cascode units, sized from the simulated peak at ff_cold. Vce above BVceo is allowed because the shunt regulator holds the base at a few ohms at RF and under 40 Ω at baseband, and can sink a reversed base current (doc/safe_operation.md).
     - compress bench at every corner, rows ``cascode_unit_current`` and ``branch_a_unit_current`` (at most 3.5 mA at the 1 dB point), ``overdrive_vcb`` (below 3.5 V at +8 dBm available) and ``overdrive_recovery`` (at most 0.1 dB). vb_loop bench at every corner for the VB impedance.
     - run fcc598f: cascode unit at most 3.37 mA and branch A unit at most 3.23 mA (ff_cold). Cascode Vcb at +8 dBm at most 2.29 V, gain change after it at most 0.007 dB, VB 10 to 54 mV lower at +8 dBm (net base current still drawn). VB impedance 7.7 to 32.0 Ω at 1 MHz, 3.8 to 4.6 Ω at 2 GHz.
   * - R23
     - Of 83 contacted guard-ring pieces two reached ground, and no HBT array had a grounded substrate tie near it.
     - major
     - ptap rings round the device row, branch A, branch B and the cascode, tied to VSS, and every resistor's guard ring tied to its grounded foot or to VSS (doc/layout.md, section Substrate ties).
     - DRC and LVS of the core (``signoff run signoff/alotone_core.toml``), and the S21 and IM3 rows on the rebuilt extraction.
     - run fcc598f: 0 DRC errors, LVS match. S21 18.59 dB (tt), 17.57 dB (ss_cold), 16.89 dB (ss_hot) and 19.96 dB (ff_cold). IM3 at most −49.14 dBc (ss_cold).
   * - R24
     - CB (10.8 pF) was chosen with RB at 1.63 Ω. With RB at 5.07 Ω its phase rotation was 0.60 rad, and the comment beside CB cited a sweep that doc/split.md contradicted.
     - medium
     - CB swept again on the extracted core at tt, ss_cold and ff_cold and in the mismatch run, and set to 16.2 pF (12 MIMs), where ss_cold, the binding corner, is best. The comment and the value tables of doc/split.md follow.
     - twotone at tt, ss_cold and ff_cold with CB moved in the bench, and the 30-sample mismatch run (doc/split.md, section CB on the drawn core).
     - Scratch runs on the repaired core (commit fc1cccb, doc/split.md): the worse product at ss_cold −48.98, −49.14, −49.16 and −49.07 dBc at 13.5, 16.2, 18.9 and 21.6 pF. run fcc598f: IM3 −55.72 dBc (tt), −49.14 dBc (ss_cold) and −56.45 dBc (ff_cold), 30 mismatch samples −57.81 to −53.18 dBc.
   * - R25
     - Two cores in anti-phase with one shared ground inductor gave IM3 14 dB worse at 200 pH, because the even-order currents of both halves add in the shared return.
     - blocker for the differential version
     - The second-harmonic loops close inside the core.
     - The two-core run at 0 and 200 pH on the differential core's extraction, at tt and ff_cold.
     - Waiting for the differential version, which is not built.
   * - R26
     - Sizing the cascode for ICMAX at +8 dBm would need about 36 units, which leaves the gain trim too little range.
     - major
     - ICMAX is held at the 1 dB point for every unit, branch A's included, and only Vcb and the recovery at the overdrive. The cascode has 28 units from the simulated peak at ff_cold.
     - Rows ``cascode_unit_current`` and ``branch_a_unit_current`` at every corner, and ``trim_range`` at tt.
     - run 2b8641c: cascode unit at most 3.25 mA and branch A unit at most 3.18 mA (ff_cold). With 15 of the 28 units steerable in groups of 1, 2, 4 and 8, the trim range is 7.35 dB at tt. At +8 dBm a cascode unit peaks above 3.5 mA, which no row holds (doc/safe_operation.md).
   * - R27
     - Trim base nets switched by clamps cannot meet sag, settling and current together.
     - major
     - Each trim base net is held by an npn13G2 shunt regulator of its own, fed from VCC, whose reference the TRIM pin switches through 60 kΩ (COL side) or 10 kΩ (VCC side), so that a code change makes before it breaks. Each net's decoupling scales with its units, and the drivers' current counts in the quiescent and disable rows at codes 0 and 15 (cells/trim_bias.sp, doc/notes/gain-trim-drivers.md).
     - The trim rows on the extraction: ``trim_range``, ``trim_step_max``, ``trim_step_min``, ``trim_error``, ``trim_s11_change``, ``trim_k_low``, ``trim_k_high``, ``trim_supply_change``, ``trim_pin_current``, ``disable_current_trim``, ``trim_settle``, ``trim_break``, ``trim_loop_phase_margin`` and ``trim_im3``, and the planted fault ``tests/cases/fault_trim_bits_swapped.patch``.
     - run 2b8641c: steps 0.328 to 0.524 dB, gain error at the picked code at most 0.134 dB, S11 change at most 0.231 dB (tt), supply change at most 0.68 %, TRIM pin current at most 25.7 µA and VCC current with EN low at code 15 at most 34.1 µA (ff_cold), settling 59.4 ns and rise above both levels 0.18 dB at tt, driver loop margin at least 69.1°, IM3 at the picked code −48.05 dBc (ss_cold) and −51.22 dBc (ff_cold). During a carry from 7 to 8 the gain dips by up to 1.6 dB for about 20 ns, which no row holds (doc/notes/trim-glitch.md).
   * - R28
     - A fifth-order term cannot hold the model within ±1 dB over the whole drive sweep.
     - major
     - A higher-order fit in \|x\|² from a sweep of four to six drive levels, outside CI.
     - The drive sweep against transistor two-tones on both sides (``make model-v2`` and ``make model-sweeps``, outside CI).
     - ``make model-sweeps`` on commit 443d33c: within 1 dB of the transistors on both sides at all eleven levels from −23 to +4 dBm per tone at tt. ``make model-v2`` on commit 134e957: at ss_cold and ff_cold up to 1.13 and 1.45 dB off at their own fit levels (doc/datasheet.md, section Model). Both ran before the gain trim and the helpers' supply filter were drawn, and have not been run again on the present core.
   * - R29
     - ``make check`` took 20.6 minutes and 105.6 CPU-minutes on 8 cores before the later work adds its rows.
     - major
     - The plan's CPU table. The repairs add one command bench (``density``, one compress run and about 9 s of geometry a corner), the VB loop bench and the overdrive in the compress run.
     - The wall and CPU time of the closing ``make check``, recorded by GNU time in ``build/signoff/check.time`` and printed in the README.
     - run fcc598f: ``make check`` took 22.6 minutes and 144.5 CPU-minutes on 8 cores, and the whole ``.ci/run`` on a clean clone 22.7 minutes. The closing run before it, on commit fc1cccb, with the model bench's decks run one after another and its compress run carrying the overdrive, took 37.0 minutes and 176.0 CPU-minutes. run 2b8641c, with the gain trim: ``make check`` took 67.1 minutes and 449.4 CPU-minutes on 8 cores, and the whole ``.ci/run`` on a clean clone 67.2 minutes, over the 30 minutes; listed in ``signoff/pending`` as ``ci_time``.
   * - R30
     - A follower cannot hold VB from a 1.8 V supply: at ss_cold its base would need about 2.27 V.
     - major
     - An npn13G2 shunt regulator fed by rppd from VCC, with an error amplifier comparing a tap of VB with a tap of VCC, so VB tracks 0.834 VCC as the divider did (doc/notes/vb-shunt-regulator.md).
     - compress bench at every corner (``cascode_base_sag``, VB at the 1 dB point and at +8 dBm), vb_loop bench (``vb_loop_phase_margin``, at least 45°), quiescent power at tt.
     - run fcc598f: VB at the 1 dB point 1.496 V (tt), 1.417 V (ss_cold), 1.434 V (ss_hot) and 1.563 V (ff_cold), 0.83 to 0.84 of each corner's VCC. Phase margin 68.3° (tt), 74.3° (ss_cold), 79.7° (ss_hot), 59.8° (ff_cold). run 2b8641c, with the gain trim and its drivers: phase margin 65.3° (tt), 74.5° (ss_cold), 73.2° (ss_hot), 60.1° (ff_cold), sag at most 6.7 mV (ff_cold), quiescent power 33.58 mW at tt, and the trim drivers' shunt regulators at least 69.1° (``trim_loop_phase_margin``).

Found in design
---------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 20 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Figure
   * - N1
     - The first bias cells presented only 250 to 280 Ω at 2 GHz and 25 to 40° of loop margin, and the RF they took undid the cancellation (0.7 dB better than the reference build).
     - blocker
     - The loop compensation and helpers of R3 and S3 (doc/notes/bias-helper-distortion.md).
     - reference and twotone benches, and the 30-sample mismatch run.
     - run fcc598f: 16.3 dB better than the reference build at tt, mismatch samples −57.8 to −53.2 dBc.
   * - N2
     - The collector rang up to several volts at the 1 dB point because COL was inductive at the harmonics.
     - major
     - Shunt 2.4 pF at COL and a retuned output match (doc/notes/collector-harmonic-ringing.md).
     - compress bench, row ``vcb_cas_peak``.
     - run fcc598f: peak Vcb 1.40 V at tt, 1.74 V at ff_cold.
   * - N3
     - On the drawn regulator the operating points of vb_loop, sparam, stability and bias_loop failed at ss_cold, so their rows got no value there.
     - major
     - Those benches start with VB at the regulator's setpoint (``.nodeset``), as the compress bench's supply ramp does (doc/notes/vb-loop-operating-point.md).
     - vb_loop, sparam, stability and bias_loop at every corner.
     - run fcc598f: every row of the four benches has a value at every corner.
   * - N4
     - Under the planted bias B fault, branch B's base has no DC path, and with EN low the disable run at ff_cold had a singular operating point, so the fault was not caught.
     - major
     - The disable bench puts 1 TΩ from every node to ground (doc/notes/disable-floating-base.md).
     - The bias B fault in the faults group, and the disable rows at every corner.
     - run fcc598f: the bias B fault was caught by ``model_oip3_target`` at every corner (+14.59 to +18.34 dBm), and the disable rows have a value at every corner.
   * - N5
     - The bias_loop null also grounds bias A's helper emitter through rf, so its ratio overstates the margin.
     - major
     - None yet.
     - Return ratio at the helper's base, not run.
     - Below 45° at ff_cold and ss_cold (``bias_a_return_ratio`` pending).
