# Alotone 2 GHz linear driver amplifier

Alotone is a linear driver amplifier IP for 2 GHz radio transceivers on IHP SG13G2. You place it ahead of a power amplifier as its driver, or use it as the last stage of a transmitter whose output level is low enough to need no separate PA. It is a single-ended class-AB npn13G2 cascode that runs from a 1.8 V supply and works between 50 Ω terminations.

Its common-emitter stage uses derivative superposition. Branch A carries the signal. Branch B sits on the same input node at a much lower current density, where its third-order transconductance has the opposite sign, and cancels the IM3 of branch A. An HBT driver normally buys linearity with bias current, so the cancellation is what lets Alotone reach its OIP3 at under 45 mW. Each branch is biased by its own beta-helper current mirror from a PTAT reference current, and a series LC trap on the input node shorts the second harmonic.

The IP consists of the drawn core `alotone_core` and the external networks `alotone_networks`. The networks hold the input and output match, the collector choke, the trap inductor and the supply decoupling, and their inductors are lumped inductors of Q 12. The top cell `alotone` joins the two.

## Block diagram

```
 VCC ── bond ──┬── Cdec ── VSS            VCC ── Lchoke ──┬── Cp ── VSS
               │                                          │
 RFIN ─ Cblk ─ Lser ─┬─ IN ─┬─ CinA ─ QA ─┐               │
            Rstab, Lsh      │   bias_a    ├─ E ─ QCAS ─ COL ─ Lo ─┬─ Cblk ─ RFOUT
                     │      ├─ CinB ─ QB ─┘      (VB)             Com
                    VSS     │   bias_b, RB ∥ CB                   │
                            CT ─ TRAP ─ LT ─ VSS                 VSS
 IREFA ─ bias_a   IREFB ─ bias_b   EN ─ cascode_bias ─ VB, ENB (clamps in bias_a, bias_b)
```

Branch A has 24 npn13G2 units, each with its own rsil ballast of 22.9 Ω, and runs at 12 × IREFA (14.4 mA at 27 °C). Branch B has 14 units over a shared emitter resistor RB with the phase-trim capacitor CB in parallel, and runs at 7 × IREFB (1.05 mA at 27 °C). Both feed the common-base cascode QCAS of 28 units, whose base VB is held near 0.83 VCC by an npn13G2 shunt regulator with 19 pF of decoupling. The trap capacitor CT (2.26 pF) is inside the core and resonates with the external LT at 4.0 GHz. The derivation of the split is in doc/split.md.

## Ports

The first eleven ports are those of the top cell `alotone`. IN, COL and TRAP are the core's connections to the external networks, and you only reach them if you build your own networks.

| Port | Direction | Meaning | Level |
|---|---|---|---|
| RFIN | input | RF input, AC-coupled | 50 Ω source. The rated two-tone drive gives −3 dBm per tone at RFOUT |
| RFOUT | output | RF output, AC-coupled | 50 Ω load |
| VCC | supply | supply of the core and of the collector choke | 1.8 V, 1.71 to 1.89 V |
| VSS | ground | ground return of the core and the networks | the stability rows hold with the core, the networks, the source and the load on one ground (see Ground inductance) |
| IREFA | input | reference current of bias cell A, sets branch A at 12 × IREFA | 1.2 mA at 27 °C, PTAT, into the pin |
| IREFB | input | reference current of bias cell B, sets branch B at 7 × IREFB | 0.15 mA at 27 °C, PTAT, into the pin |
| EN | input | enable, active high | VCC for on, 0 V for off |
| TRIM0 to TRIM3 | input | gain trim code, TRIM0 the least significant bit; code n steers n of the 28 cascode units into VCC, so the gain falls by about 20·log10(1 − n/28) | static, VCC or 0 V, at most 27 µA into each pin at code 15 (schematic) |
| IN | inout | shared input node of both branches and top of the trap capacitor | about 100 Ω with Rstab at 2 GHz |
| COL | output | cascode collector | about 22 Ω load at 2 GHz, DC from VCC through the choke |
| TRAP | inout | bottom of the trap capacitor CT | LT of 0.7 nH to VSS |

## Operating conditions

| Condition | Min | Typical | Max |
|---|---|---|---|
| Supply VCC | 1.71 V | 1.8 V | 1.89 V |
| Temperature | −40 °C | 27 °C | 85 °C |
| IREFA into the pin | 0.93 mA | 1.2 mA | 1.43 mA |
| IREFB into the pin | 0.116 mA | 0.15 mA | 0.174 mA |
| EN high | | VCC | |
| EN low | | 0 V | |
| TRIM0 to TRIM3 high | | VCC | |
| TRIM0 to TRIM3 low | | 0 V | |
| Carrier | | 2.0 GHz | |

The reference currents must be PTAT, that is, proportional to absolute temperature, because the branch split was derived for PTAT branch currents. The minimum and maximum above are the pin currents at the cold and hot corners (doc/notes/mirror-self-heating.md). The testbenches model your bias generator as a PTAT current of 1.185 mA (IREFA) and 0.1325 mA (IREFB) at 27 °C, each with 100 kΩ and 0.5 pF to the generator's rail. The rail is 3.3 V at tt, 3.0 V at the slow corners and 3.6 V at ff_cold. The part of the current that flows through the 100 kΩ brings the pins to 1.2 mA and 0.15 mA at tt. At tt the IREFA pin sits near 1.7 V and the IREFB pin near 1.55 V (doc/notes/reference-generator-impedance.md), and both rise with Vbe in the cold, so your generator must hold its current at these voltages. Note that the ratio of the two references sets the cancellation, but IM3 at tt stays within 0.6 dB when IREFB alone is off by ±20 % (see Bias ratio).

The testbenches feed VCC through a bond wire of 1 nH and 0.2 Ω, with the decoupling of the networks at the pin. Supply, references and EN rise together in 10 ns after a 1 ns delay, and EN is driven to VCC through 1 kΩ. Only this joint rise is simulated, and the startup row holds the time from it to the supply current within 1 % of its final value.

With EN low, the foot switch of the VB regulator turns off, and an npn13G2 inverter drives ENB high, which clamps both reference nodes. The core then draws almost nothing from VCC, while IREFA and IREFB keep flowing into the clamps. The disable rows give the VCC current and the isolation in this state.

## Input drive

Alotone is rated for continuous drive up to its input 1 dB point, which is −5.0 dBm available at tt and −5.7 dBm at ss_cold, the lowest corner (compress bench on the extracted core, in the run that the results table names). Up to there no transistor unit carries more than the kit's ICMAX of 3.5 mA (rows `cascode_unit_current` and `branch_a_unit_current`, at most 3.37 mA at ff_cold), and the cascode's base is held stiffly enough that its Vce may pass BVceo (doc/safe_operation.md).

Above the 1 dB point the cascode units pass ICMAX. A 50 ns burst at +8 dBm available was simulated at every corner: the cascode's Vcb stayed at or below 2.29 V (ff_cold), under BVcbo of 3.8 V, and 50 ns after the burst the gain was back within 0.007 dB of its value before (rows `overdrive_vcb` and `overdrive_recovery`). Treat drive above the 1 dB point as a fault condition and keep it short. How long the devices tolerate it is not rated.

## External networks

The networks are in `cells/alotone_networks.sp`. Every inductor is modelled with a series resistance that gives Q 12 at 2 GHz, except the trap inductor, which has Q 12 at 4 GHz, where it works. The capacitors are the kit's cap_cmim, and the values marked "about" are scaled by area from the kit's 1.355 pF for 30 × 30 µm at tt (doc/split.md).

| Element | Between | Value | Series loss |
|---|---|---|---|
| Input blocking Cblk | RFIN and Lser | cap_cmim 60 × 60 µm, about 5.4 pF | |
| Lser | Cblk and IN | 3.2 nH | 3.351 Ω (Q 12 at 2 GHz) |
| Lsh | IN and VSS | 2.2 nH | 2.304 Ω (Q 12 at 2 GHz) |
| Rstab | IN and VSS | rppd 2 × 1.2 µm, 190 Ω | |
| LT | TRAP and VSS | 0.7 nH | 1.466 Ω (Q 12 at 4 GHz) |
| Collector choke | VCC and COL | 3 nH | 3.14 Ω (Q 12 at 2 GHz) |
| Cp | COL and VSS | cap_cmim 40 × 40 µm, 2.4 pF | |
| Lo | COL and the output node | 2.4 nH | 2.51 Ω (Q 12 at 2 GHz) |
| Com | output node and VSS | cap_cmim 34 × 34 µm, 1.74 pF | |
| Output blocking Cblk | output node and RFOUT | cap_cmim 80 × 80 µm, about 9.6 pF | |
| Cdec | VCC and VSS | 3 × cap_cmim 100 × 100 µm, about 15 pF each | |

Rstab sets IN near 100 Ω for stability, Lsh absorbs the trap's reactance at 2 GHz and Lser steps 50 Ω up to IN. Lsh sits 0.1 nH above its resonant value to centre S11 between ss_cold and ff_cold on the extracted core (doc/notes/input-match-s11.md). At the output, Cp cancels the choke at 2 GHz and shorts the collector's harmonics, which otherwise ring up to several volts at the 1 dB point. Lo and Com then step 50 Ω down to about 22 Ω at COL, which sees 26 Ω at 4 GHz and 11 Ω at 6 GHz (doc/notes/collector-harmonic-ringing.md).

If your inductors have a different Q, you must simulate again. The trap's Q sets the trap impedance row directly, and lowering it from 24 to 12 at 4 GHz also moved S11 at ff_cold from −9.86 to −10.21 dB (doc/notes/input-match-s11.md).

## Gain trim

The gain trim takes out the gain spread of process and sets the gain at the temperature and supply where the code is chosen. At a fixed code the gain still moves with temperature and supply by more than the trim's 0.35 dB error. In the table below, slow transistors at 1.71 V give 16.49 dB at −40 °C (ss_cold) at code 3, the code that the search picks there, and 15.81 dB at 85 °C (ss_hot) at the same code. Beside the 13 fixed cascode units sit 15 unit pairs in groups of 1, 2, 4 and 8, one group for each of TRIM0 to TRIM3. Each pair has one unit with its collector on COL and one with its collector on VCC, and both emitters on the cascode's emitter node. A low TRIM bit turns its group's COL-side units on, and a high bit turns the VCC-side units on instead. Code n therefore sends n of the 28 conducting units' signal current into VCC, and the gain falls by about 20·log10(1 − n/28). The input stage, its cancellation and the input match do not see the code, and every code draws the same supply current, because 28 units always conduct.

Each of the 16 base nets is held by a shunt regulator of its own in `cells/trim_bias.sp`, which compares the net with VB (on) or with a tap about 0.2 V below VB (off). The TRIM pin switches that tap through a delayed npn13G2 switch, so that the unit turning on moves before its partner turns off. A change of code therefore makes before it breaks. While both units of a switching pair conduct, the gain dips below both of its levels for a few tens of nanoseconds, most for the carry from 7 to 8.

<!-- trim begin -->
S21 at 2.0 GHz at every trim code from the trim bench of the same run (extracted core, generated by scripts/results_table.tcl):

| Code | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| 0 | 18.57 dB | 17.55 dB | 16.84 dB | 19.96 dB |
| 1 | 18.24 dB | 17.21 dB | 16.51 dB (picked) | 19.62 dB |
| 2 | 17.89 dB | 16.86 dB | 16.16 dB | 19.27 dB |
| 3 | 17.52 dB | 16.49 dB (picked) | 15.81 dB | 18.90 dB |
| 4 | 17.13 dB | 16.10 dB | 15.42 dB | 18.50 dB |
| 5 | 16.73 dB (picked) | 15.70 dB | 15.04 dB | 18.11 dB |
| 6 | 16.32 dB | 15.28 dB | 14.63 dB | 17.69 dB |
| 7 | 15.89 dB | 14.84 dB | 14.21 dB | 17.25 dB |
| 8 | 15.36 dB | 14.31 dB | 13.69 dB | 16.73 dB (picked) |
| 9 | 14.88 dB | 13.82 dB | 13.22 dB | 16.25 dB |
| 10 | 14.37 dB | 13.30 dB | 12.73 dB | 15.73 dB |
| 11 | 13.83 dB | 12.75 dB | 12.20 dB | 15.18 dB |
| 12 | 13.23 dB | 12.14 dB | 11.61 dB | 14.57 dB |
| 13 | 12.61 dB | 11.51 dB | 11.02 dB | 13.94 dB |
| 14 | 11.94 dB | 10.82 dB | 10.37 dB | 13.26 dB |
| 15 | 11.22 dB | 10.08 dB | 9.68 dB | 12.53 dB |
| Error from the 16.6 dB target | +0.13 dB | -0.11 dB | -0.09 dB | +0.13 dB |
<!-- trim end -->

To choose a code in your radio, measure the gain at code 0 with a loop-back path and apply the code whose gain is closest to your target. The steps are 0.3 to 0.7 dB over the first ten codes, so the nearest code lies within about 0.35 dB of any target inside the range. A target of 16.6 dB is reached at every corner (the search above). A code chosen once, in production, holds the gain within that error only at the temperature and supply where it was chosen. To stay within it, choose the code again when the temperature or the supply moves. Above code 10 the steps grow, and the output IM3 at equal output power rises by about twice the steered loss, because the input must rise to make up for it. Set the code while the amplifier is on, or before EN rises. The settling figure of the results table applies to a change of code in operation.

## Results

The table below holds every row of the sign-off with its limit (the specification's, section Requirements and check, or the project's own), the figure at tt, the worst corner with its figure, and whether the figure comes from the model, the schematic or the extracted layout, all from the run that it names.

<!-- results begin -->
Figures from `signoff run signoff/alotone.toml` on commit 2b8641c, verdict SIGNOFF PASS (generated by scripts/results_table.tcl from build/signoff/alotone).

| Row | Limit | At tt | Worst (corner) | Corners run | Status | Netlist |
|---|---|---|---|---|---|---|
| function_tt | at least 12 | 18.5501 dB | 18.5501 dB (tt) | tt | met | extracted |
| function | at least 12 | 18.5501 dB | 16.7761 dB (ss_hot) | tt, ss_cold, ss_hot, ff_cold | met | extracted |
| startup | at most 1000 | 43.4 ns | 51.5 ns (ss_cold) | tt, ss_cold, ss_hot, ff_cold | met | extracted |
| s21 | at least 12 | 18.573 dB | 16.8366 dB (ss_hot) | tt, ss_cold, ss_hot, ff_cold | met | extracted |
| op1db | at least 7 | 12.1503 dBm | 10.4365 dBm (ss_cold) | tt, ss_cold, ss_hot, ff_cold | met | extracted |
| vce_in_peak | at most 1.5 | 0.7601 V | 0.7949 V (ff_cold) | tt, ss_cold, ss_hot, ff_cold | met | extracted |
| vcb_cas_peak | at most 3.5 | 1.3613 V | 1.7036 V (ff_cold) | tt, ss_cold, ss_hot, ff_cold | met | extracted |
| im3 | at most -40 | -57.5734 dBc | -49.9057 dBc (ss_cold) | tt, ss_cold, ss_hot, ff_cold | met | extracted |
| im3_mismatch | at most -40 | - | -54.4473 dBc (tt sample 4) | 30 samples | met | extracted |
| im3_vs_reference | at least 6 | 18.1394 dB | 18.1394 dB (tt) | tt | met | extracted amplifier, schematic reference build |
| rollett_k | at least 1 | 30.9669  | 22.7008 (ff_cold) | tt, ss_cold, ss_hot, ff_cold | met | extracted |
| rollett_delta | at most 1 | 0.972855  | 0.977762 (ff_cold) | tt, ss_cold, ss_hot, ff_cold | met | extracted |
| quiescent_power | at most 45 | 33.5837 mW | 33.5837 mW (tt) | tt | met | extracted |
| model_oip3 | at most 1.5 | 0.6751 dB | 0.6751 dB (tt) | tt | met | model against the extracted core |
| disable_current | at most 100 | 29.2888 uA | 34.0946 uA (ff_cold) | tt, ss_cold, ss_hot, ff_cold | met | extracted |
| disable_isolation | at most -20 | -51.4078 dB | -51.4078 dB (tt) | tt, ss_cold, ss_hot, ff_cold | met | extracted |
| trap_impedance | at most 3 | 1.55486 ohm | 2.45908 ohm (ss_hot) | tt, ss_cold, ss_hot, ff_cold | met | extracted |
| cascode_base_sag | at most 0.03 | 0.0054 V | 0.0067 V (ff_cold) | tt, ss_cold, ss_hot, ff_cold | met | extracted |
| cascode_unit_current | at most 3.5 | 2.8802 mA | 3.2496 mA (ff_cold) | tt, ss_cold, ss_hot, ff_cold | met | extracted |
| branch_a_unit_current | at most 3.5 | 2.7143 mA | 3.1768 mA (ff_cold) | tt, ss_cold, ss_hot, ff_cold | met | extracted |
| overdrive_vcb | at most 3.5 | 1.82018 V | 2.21692 V (ff_cold) | tt, ss_cold, ss_hot, ff_cold | met | extracted |
| overdrive_recovery | at most 0.1 | 0.0014233 dB | 0.00919879 dB (ff_cold) | tt, ss_cold, ss_hot, ff_cold | met | extracted |
| bias_a_baseband | at most 30 | 27.0698 ohm | 28.62887 ohm (ss_cold) | tt, ss_cold, ss_hot, ff_cold | met | schematic |
| bias_a_rf | at least 300 | 776.1785 ohm | 514.8047 ohm (ss_hot) | tt, ss_cold, ss_hot, ff_cold | met | schematic |
| bias_a_second_harmonic | at least 300 | 511.8758 ohm | 350.7036 ohm (ss_hot) | tt, ss_cold, ss_hot, ff_cold | met | schematic |
| bias_b_baseband | at most 30 | 22.93597 ohm | 29.46212 ohm (ss_hot) | tt, ss_cold, ss_hot, ff_cold | met | schematic |
| bias_b_rf | at least 300 | 362.6244 ohm | 325.595 ohm (ff_cold) | tt, ss_cold, ss_hot, ff_cold | met | schematic |
| bias_b_second_harmonic | at least 300 | 370.1974 ohm | 324.9688 ohm (ff_cold) | tt, ss_cold, ss_hot, ff_cold | met | schematic |
| bias_a_phase_margin | at least 45 | 53.6914 deg | 50.762 deg (ff_cold) | tt, ss_cold, ss_hot, ff_cold | met | extracted |
| bias_b_phase_margin | at least 45 | 52.9867 deg | 51.0539 deg (ss_cold) | tt, ss_cold, ss_hot, ff_cold | met | extracted |
| vb_loop_phase_margin | at least 45 | 65.2961 deg | 60.1005 deg (ff_cold) | tt, ss_cold, ss_hot, ff_cold | met | extracted |
| trim_loop_phase_margin | at least 45 | 71.3691 deg | 69.094 deg (ff_cold) | tt, ss_cold, ss_hot, ff_cold | met | extracted |
| quiescent_power_target | at most 34 | 33.5837 mW | 33.5837 mW (tt) | tt | met | extracted |
| model_gain | at least 12 | 18.573 dB | 16.8366 dB (ss_hot) | tt, ss_cold, ss_hot, ff_cold | met | model fitted on the extracted core |
| model_oip3_target | at least 20 | 26.4713 dBm | 22.7902 dBm (ss_cold) | tt, ss_cold, ss_hot, ff_cold | met | model fitted on the extracted core |
| model_gain_error | at most 0.1 | 0.0162 dB | 0.0321 dB (ff_cold) | tt, ss_cold, ss_hot, ff_cold | met | model fitted on the extracted core |
| current_density | at most 0 | 0.0  | 0 (tt) | tt, ss_cold, ss_hot, ff_cold | met | extracted |
| trim_range | at least 3.5 | 7.3533 dB | 7.3533 dB (tt) | tt | met | extracted |
| trim_step_max | at most 0.7 | 0.5241 dB | 0.5241 dB (tt) | tt, ss_cold, ss_hot, ff_cold | met | extracted |
| trim_step_min | at least 0.3 | 0.3357 dB | 0.3282 dB (ss_hot) | tt, ss_cold, ss_hot, ff_cold | met | extracted |
| trim_error | at most 0.35 | 0.1339 dB | 0.1339 dB (tt) | tt, ss_cold, ss_hot, ff_cold | met | extracted |
| trim_s11_change | at most 0.5 | 0.2309 dB | 0.2309 dB (tt) | tt, ss_cold, ss_hot, ff_cold | met | extracted |
| trim_k_low | at least 1 | 30.9669  | 22.7008 (ff_cold) | tt, ss_cold, ss_hot, ff_cold | met | extracted |
| trim_k_high | at least 1 | 67.5456  | 49.6555 (ff_cold) | tt, ss_cold, ss_hot, ff_cold | met | extracted |
| trim_delta_low | at most 1 | 0.9729  | 0.9778 (ff_cold) | tt, ss_cold, ss_hot, ff_cold | met | extracted |
| trim_delta_high | at most 1 | 0.9733  | 0.9778 (ff_cold) | tt, ss_cold, ss_hot, ff_cold | met | extracted |
| trim_im3 | at most -40 | - | -48.0506 dBc (ss_cold) | ss_cold, ff_cold | met | extracted |
| trim_supply_change | at most 2 | 0.454432 % | 0.67969 % (ff_cold) | tt, ss_cold, ss_hot, ff_cold | met | extracted |
| trim_pin_current | at most 50 | 22.2079 uA | 25.7114 uA (ff_cold) | tt, ss_cold, ss_hot, ff_cold | met | extracted |
| disable_current_trim | at most 100 | 29.2853 uA | 34.0941 uA (ff_cold) | tt, ss_cold, ss_hot, ff_cold | met | extracted |
| trim_settle | at most 200 | 59.4176 ns | 59.4176 ns (tt) | tt | met | extracted |
| trim_break | at most 0.7 | 0.178 dB | 0.178 dB (tt) | tt | met | extracted |
| oip3_stretch | at least 23 | 25.7962 dBm | 25.7962 dBm (tt) | tt | stretch, met | extracted |
| s11_stretch | at most -10 | -24.6712 dB | -14.6569 dB (ff_cold) | tt, ss_cold, ss_hot, ff_cold | stretch, met | extracted |
<!-- results end -->

The row `bias_a_phase_margin` is read from an impedance ratio at IREFA whose null holds bias cell A's reference bases at AC ground. That also returns the helper's emitter to AC ground through the filter resistor rf, so the nulled impedance is not that of the broken loop, and the figure overstates the loop's margin. By the return ratio at the helper's base the loop is stable at every corner, but its margin is below 45° at ff_cold and ss_cold, so the row is not met there. No bench of the project measures that return ratio, and the miss stands in `signoff/pending` as `bias_a_return_ratio`. `bias_b_phase_margin` holds bias cell B's reference bases at AC ground in the same way, which grounds its helper's emitter through its own rf, and its return ratio has not been run.

<!-- figures begin -->
The drawn core in `signoff run signoff/alotone_core.toml` on the same commit, verdict SIGNOFF PASS:

| Check | Result |
|---|---|
| drc | pass |
| lvs | pass |
| pex | pass |
| spec | pass |
| area | 316458 um2 |
| wiring capacitance | 4884 fF |

The same figures at tt on the schematic (`signoff sim signoff/alotone.toml BENCH --corner tt --schematic`) and on the extracted core (the run above):

| Figure at tt | Schematic | Extracted |
|---|---|---|
| S21 at 2.0 GHz | 18.78 dB | 18.57 dB |
| IM3 | -58.54 dBc | -57.57 dBc |
| OIP3 | 26.27 dBm | 25.80 dBm |
| Output P1dB | 11.63 dBm | 12.15 dBm |

Key figures at tt from the same runs, and the cost of the whole `make check`:

| Figure | Value |
|---|---|
| Quiescent power | 33.58 mW |
| OIP3 | +25.80 dBm |
| OIP3 over quiescent power | 10.5 dB |
| IM3, lower product (1.97 GHz) | -57.57 dBc |
| IM3, upper product (2.03 GHz) | -66.77 dBc |
| Core area | 316458 um2 |
| Core wiring capacitance | 4884 fF |
| make check, wall time | 67.1 min |
| make check, CPU time | 449.4 CPU-minutes |
<!-- figures end -->

Rows on `alotone_core` are simulated on the extraction of the drawn core with the external networks around it. The bias-line rows stay on the schematics of the bias cells, because inside the core CinA and the trap sit in parallel with the bias line and an impedance measured there would read about 10 Ω whatever the bias cell does. The reference row compares the extracted amplifier with the reference build without branch B, which stays a schematic. Rows that are missed, and parts not yet built, are listed in `signoff/pending`.

The five plots below were drawn from `make check` on commit fcc598f and the model sweeps of that core, before the gain trim and the helpers' supply filter, and have not been drawn again since (`make plots` needs the model sweeps, which were not run on the present core). The tables above are from commit 2b8641c.

![S21 and S11 at tt](plots/sparam.png)

*S21 and S11 at tt on the extracted core, 0.1 to 10 GHz. Drawn by scripts/plots.tcl (`make plots`) from sparam.data of the stability bench in the sign-off run, by default build/signoff/alotone.*

![Compression at 2.0 GHz](plots/compression.png)

*Output power and gain against available input power at 2.0 GHz and tt on the extracted core, with the 1 dB point as meas/compress.tcl finds it for the op1db row. Drawn by scripts/plots.tcl from compress.table of the compress bench in the same run.*

![Supply current against drive](plots/supply.png)

*Current into VCC against available input power at 2.0 GHz and tt on the extracted core. The class-AB bias lets the branch currents rise with drive. Drawn by scripts/plots.tcl from compress.table of the compress bench in the same run.*

![IM3 against output power](plots/im3.png)

*IM3 (the worse of the lower and upper products) against output power per tone at 2.0 GHz and tt. The points are two-tone runs of the extracted core and the line is the model fitted at the same corner. Drawn by scripts/plots.tcl from drive_compare.dat and drive_model.dat of the model sweeps, by default build/model_sweep. doc/model_sweeps.md names the commit and netlist of the sweep.*

![Gain and OIP3 against carrier](plots/carrier.png)

*Gain and OIP3 at −3 dBm per output tone from 1.8 to 2.2 GHz at tt. The lines are the model and the points are two-tone runs of the extracted core. The model is fitted at 1.8 and 2.2 GHz, so the points there show the residual of the fit and the point at 2.0 GHz tests its interpolation. Drawn by scripts/plots.tcl from carrier_model.dat and carrier_transistor.dat of the model sweeps.*

### Mismatch

The `im3_mismatch` row runs 30 samples at tt with a fixed seed for each, loading the kit's sections `hbt_typ_mismatch`, `res_typ_mismatch` and `cap_typ_mismatch`. Every npn13G2, rsil, rppd and cap_cmim in the extracted core draws its own deviation, the reference units, helpers and ballasts of both bias cells among them. In `signoff run signoff/alotone.toml` on commit fcc598f the samples gave −57.81 to −53.18 dBc against the limit of −40 dBc.

### Crossings

The configured corners move process, supply and temperature together, and the crossings in doc/crossings.md (commit cf667cd, on the core before the tape-out repairs of the current-density and safe-operation rows, and not run since) pull them apart. The shortest bench of each block ran at three crossings, on the extracted core except for the bias-line rows, which stay on the bias cells' schematics. The crossings are fast transistors and passives hot at 1.71 V (ff_hot_low_supply), and slow transistors with fast passives and the reverse, both at 1.8 V and 27 °C. Every row was met at every crossing except one. Bias line A reads 39.1 Ω at 20 MHz against at most 30 Ω where fast HBTs meet slow passives (hbt_fast_passives_slow). IM3 there is −54.8 dBc, so the higher line impedance does not move the linearity. The miss stands in `signoff/pending`. Across the crossings S21 stays between 18.2 and 19.2 dB, IM3 between −63.0 and −54.8 dBc and OIP3 at least +24.4 dBm.

### Bias ratio

doc/bias_ratio.md moves IREFB from 0.8 to 1.2 times its nominal value with IREFA fixed, on the extracted core at tt (commit ac36def). IM3 stays between −56.27 and −55.23 dBc and OIP3 between +24.63 and +25.14 dBm, so the two references need not track each other closely.

### Ground inductance

doc/ground_sweep.md puts inductance in series with the core's VSS at tt on the extracted core (commit ac36def), with the networks, the source and the load on the ideal ground, and judges gain and IM3 only.

| Ground inductance | S21 | IM3 | OIP3 |
|---|---|---|---|
| 0 | 18.59 dB | −55.72 dBc | +24.87 dBm |
| 50 pH | 18.17 dB | −52.94 dBc | +23.48 dBm |
| 200 pH | 16.19 dB | −50.40 dBc | +22.19 dBm |

Already at 50 pH the OIP3 stretch figure of +23 dBm is nearly used up, so for linearity the inductance under the core alone must stay within a few tens of picohenries. The stability rows hold with the core, the networks, the source and the load on one ground, and the sweep did not run them. Even a small inductance common to the core and the networks, against the ground on which the source and the load return, makes the amplifier only conditionally stable above the band, so a reactive source or load there can make it oscillate. No bench of the project runs that case, so simulate your package's ground with your source and load above the band.

### Layout

![Core layout](layout.png)

*The drawn core, made by `make layout-png` from build/layout/alotone_core.gds.*

The core is drawn by one Magic script, `layout/alotone_core.tcl`, which sources `layout/trim_bias.tcl` for the gain trim's drivers. With the trim, the GDS that `make layout` wrote on commit 1800f86, whose files under layout/ are those of commit 2b8641c, has an outline of 650.8 × 486.3 µm, and that is the room to reserve for the core on your die. In `signoff run signoff/alotone_core.toml` in `make check` on commit 2b8641c, the run of the tables above, the core passed DRC with the kit's KLayout deck and LVS in netgen, with an area of 316458 µm² and 4884 fF of extracted wiring capacitance. The mirror reference units sit at the centroid of their branch arrays. doc/layout.md gives the floorplan.

| Port | Layer | Place |
|---|---|---|
| IN | TopMetal1 | joined input plates, over CinA |
| COL | TopMetal2 | cascode collector bus |
| VSS | TopMetal2 | ground point between the branches |
| TRAP, VCC, EN, IREFA, IREFB | Metal4 | left end of their channel trunks |

The extraction carries capacitance only. The metal in the low-ohm emitter and collector paths is counted by hand instead (doc/layout.md): 0.79 Ω in series with RB, 0.66 Ω with the bias B ballast, 0.88 Ω with each branch A ballast, and 1.05 to 1.75 Ω in each branch A unit's collector path to the cascode. RB and the bias B ballast are drawn smaller by their metal's share. The wires and vias of the high-current nets are held to the kit's DC limits (SG13G2 Process Specification, Section 2.15) at the 1 dB point of every corner by the project's own check, the row `current_density`, and every ptap ring and resistor guard ring is tied to VSS. doc/safe_operation.md gives the currents and voltages of the devices against their ratings.

## Model

`model/alotone.sv` is a real-number SystemVerilog model of the amplifier for the top-level simulation of your radio. It works on the complex envelope at one carrier and gives the small-signal gain S21 with its phase and the gain trim, third-order intermodulation with its phase (so also AM/PM), soft compression towards saturation, the supply current as it rises with drive, the off state and the start-up after EN rises. It runs in Icarus Verilog (`iverilog -g2012`).

The coefficients of each corner are in `model/coeffs/CORNER.svh` (tt, ss_cold, ss_hot and ff_cold), copied from the sign-off run that the results table names. The model bench fits them to runs of the extracted core at that corner: an AC sweep from 1.8 to 2.2 GHz for the gain, two-tone runs at 1.8 and 2.2 GHz for the cubic, the trim deck for the gain factor of each trim code, the compress run at 2.0 GHz for the compression and the supply current, and the disable and startup runs for the off current and the start-up time. To fit them again, `signoff sim signoff/alotone.toml model --corner CORNER --samples 0 --out DIR` writes `DIR/spec/model/CORNER/coeffs.svh`. Each file is an include file that defines the macro `ALOTONE_COEFFS`. You include it, pass the macro and your carrier to the model, and connect the envelope signals:

```systemverilog
`include "coeffs.svh"

alotone #(`ALOTONE_COEFFS, .FC_HZ(2.0e9)) u_driver (
    .x_re(drv_in_re), .x_im(drv_in_im), .en(drv_en), .trim(drv_trim),
    .y_re(drv_out_re), .y_im(drv_out_im), .icc_a(drv_icc));
```

and compile with the folder of `coeffs.svh` on the include path:

    iverilog -g2012 -I COEFF_DIR -o sim.vvp model/alotone.sv your_bench.sv

To use a corner's file from `model/coeffs/`, copy it to `coeffs.svh` in your include folder, or include it by its own name.

Drive x with the envelope of the wave incident at RFIN in volts peak, which is half the EMF of a 50 Ω source, so the available input power is |x|²/(2·50 Ω). The output y is the envelope of the voltage across the 50 Ω load, so y/x is S21 in small signal, and `icc_a` is the current into VCC in amperes. Connect `trim` to the code that you apply to TRIM3 to TRIM0. An unknown EN, or an unknown trim bit while EN is high, drives all outputs to NaN, and the model stops at time zero on a carrier outside the fit or on bad coefficients. model/README.md gives the equations and every parameter.

The model is valid for one carrier between 1.8 and 2.2 GHz. It is memoryless and has no gain slope within the envelope's bandwidth, so both tones and both IM3 products see the gain at the carrier and the two products are equal. The single cubic is that of the worse IM3 product of the transistors, so the model never reports the better side. It does not model harmonics, noise, the input match, or drift with bias and temperature, and its coefficients hold only for the corner they were fitted at. Its gain is the table of the AC sweep, interpolated between points 20 MHz apart, and the row `model_gain_error` holds it within 0.1 dB of the transistors' at 2.0 GHz (0.017 dB at tt in `signoff sim signoff/alotone.toml model --corner tt` on commit 80ce2d9). Up to that commit the gain was interpolated between 1.8 and 2.2 GHz alone and read 0.47 dB low at 2.0 GHz (doc/notes/model-gain-interpolation.md).

The model's second version (`model/coeffs_v2/CORNER.svh`, fitted by `make model-v2` outside CI) follows the transistors' IM3 on each side, lower and upper, over drive, with a ninth-order polynomial in |x|² and a first-order envelope memory term fitted to two-tone runs at six levels. It is the same module with the parameter VERSION set to 2 by its coefficient file, and you use it in the same way. doc/model_sweeps.md and the table below give the drive window over which it stays within 1 dB of the transistors. Its coefficient files and the sweeps below were made before the gain trim and the helpers' supply filter were drawn (commits c2848c6, 134e957 and 443d33c), on a core whose IM3 at tt read −55.72 dBc against −57.57 dBc now, and have not been fitted or run again since. The first version's files in `model/coeffs/` are from the run that the results table names.

The row `model_oip3` holds the model's OIP3 at 2.0 GHz within 1.5 dB of a two-tone run of the transistors at the specification's drive, at tt. Nothing is fitted at 2.0 GHz, so this is a prediction. In the run that the results table names (commit 2b8641c) it was 0.68 dB at tt, and the model bench printed 0.80, 1.21 and 0.72 dB at ss_cold, ss_hot and ff_cold, which no row judges. The gain error at 2.0 GHz was 0.016 dB at tt and at most 0.032 dB at the other corners.

Over drive and carrier the model was compared with further transistor runs by `make model-sweeps` at tt (doc/model_sweeps.md, table below). With the gain from the AC sweep, the first version's OIP3 stays within 1.5 dB of the transistors' from −3 to +2.5 dBm per output tone and is 1.56 dB low at +4 dBm. Below −3 dBm per tone it reads high, by 2.5 dB at −5.5 dBm, 3.4 dB at −8 dBm and 5.0 dB at −23 dBm, because the transistors' IM3 rises by only about 32 dB over those 20 dB where the model's cubic rises by 40 dB (doc/notes/model-low-drive.md). The first version gives both products one value, so on the better side it is further off still. Use it for drive at or above −3 dBm per tone, and do not take its IM3 at low drive as a bound. The second version stays within 1 dB of the transistors on both sides at all eleven levels from −23 to +4 dBm per output tone at tt, five of them levels that its fit did not see. From 1.8 to 2.2 GHz the first version's OIP3 at −3 dBm per tone is within 0.74 dB of the transistors' at 1.8, 2.0 and 2.2 GHz. The plots of IM3 against output power and of gain and OIP3 against carrier in Results show the same runs.

At the other corners the second version was fitted by `make model-v2` on commit 134e957 (the commands are in the second line of each coefficient file), and checked against its own six levels only. There it is within 1 dB of the transistors on both sides at every level at ss_hot, and at all but these: at ss_cold 1.10 dB low on the lower side at −23 dBm and 1.13 dB high on the upper side at +3.9 dBm, at ff_cold 1.13 and 1.15 dB low at −23 dBm and 1.45 dB high on the upper side at −3 dBm.

<!-- model begin -->
From doc/model_sweeps.md, on commit 443d33c. The model was fitted at tt on alotone_core extracted from build/layout/alotone_core.gds (the netlist of build/runs/new_tt/spec/model/tt). Levels are per tone at 2.0 GHz.

| Input (dBm) | Output, transistors (dBm) | IM3, transistors (dBc) | OIP3, transistors (dBm) | IM3, model (dBc) | OIP3, model (dBm) | Model - transistors (dB) |
|---|---|---|---|---|---|---|
| -41.58 | -23.01 | -87.24 | 20.63 | -97.16 | 25.58 | +4.96 |
| -36.58 | -18.01 | -77.70 | 20.86 | -87.16 | 25.59 | +4.73 |
| -31.59 | -13.01 | -68.57 | 21.29 | -77.18 | 25.59 | +4.30 |
| -29.10 | -10.51 | -64.19 | 21.60 | -72.19 | 25.59 | +3.99 |
| -26.60 | -8.01 | -60.30 | 22.16 | -67.21 | 25.59 | +3.44 |
| -24.12 | -5.51 | -57.26 | 23.14 | -62.24 | 25.60 | +2.46 |
| -21.62 | -3.01 | -55.72 | 24.87 | -57.26 | 25.61 | +0.74 |
| -19.62 | -1.01 | -55.40 | 26.71 | -53.43 | 25.71 | -1.00 |
| -17.59 | 1.00 | -52.08 | 27.06 | -50.13 | 26.08 | -0.98 |
| -16.05 | 2.50 | -46.97 | 25.98 | -45.68 | 25.36 | -0.62 |
| -14.49 | 4.01 | -42.54 | 25.28 | -39.43 | 23.72 | -1.56 |

The model's OIP3 is within 1.5 dB of the transistors' at the input levels -21.6, -19.6, -17.6, -16.1 dBm per tone. It is more than 1.5 dB apart at -41.6, -36.6, -31.6, -29.1, -26.6, -24.1, -14.5 dBm per tone.

For the second version, from the same record: Over output power per tone, the second version's IM3 is within 1 dB of the transistors' on both sides over the whole sweep (-23.0 to 4.0 dBm). Over output power per tone, the first version's IM3 is within 1 dB of the transistors' on both sides at no level around the specification's drive. It is more than 1 dB off at -23.0 dBm (lower -9.92 dB, upper -8.10 dB); -18.0 dBm (lower -9.47 dB, upper -7.41 dB); -13.0 dBm (lower -8.61 dB, upper -6.36 dB); -10.5 dBm (lower -8.00 dB, upper -5.56 dB); -8.0 dBm (lower -6.91 dB, upper -4.08 dB); -5.5 dBm (lower -4.98 dB, upper -1.20 dB); -3.0 dBm (lower -1.54 dB, upper +5.42 dB); -1.0 dBm (lower +1.97 dB, upper +12.58 dB); 1.0 dBm (lower +1.95 dB, upper +2.71 dB); 2.5 dBm (lower +2.04 dB, upper +1.29 dB); 4.0 dBm (lower +3.75 dB, upper +3.11 dB).
<!-- model end -->
