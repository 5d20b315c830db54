# Derivative-superposition split

The common-emitter stage of Alotone has two branches on the shared input node IN. Branch A carries the signal and runs at a feedback factor F = gm·Re near 1.2, where its third-order transconductance g3 is negative and stationary against bias current. Branch B runs at F near 0.14, where g3 is positive and stationary too, and it is sized so that its g3 cancels that of branch A. Branch B's emitter resistance RB is made of the same share of device re and rsil as branch A's, so the ratio F_A/F_B holds over corners. The split starts from the MSc thesis "Linearization of SiGe HBT medium power amplifiers by out-of-band IM3 cancellation and derivative superposition" (TU Delft), Chapter 5, Section 5.2 and Chapter 6, Section 6.2.1, and is re-derived here for npn13G2.

## Chosen values

| Item | Branch A (`ds_branch_a`) | Branch B (`ds_branch_b`) |
|---|---|---|
| npn13G2 units (Nx = 1) | 24 | 14 |
| Current at 27 °C | 14.4 mA (0.6 mA a unit) | 1.05 mA (75 µA a unit) |
| Emitter degeneration | rsil 2 × 5.3 µm per unit, 22.9 Ω | RB, one rsil 10.5 × 5.14 µm, shared: 4.28 Ω drawn, 5.07 Ω with its 0.79 Ω of metal (1.63 Ω in the schematic split below) |
| Emitter capacitor | none | CB, 12 cap_cmim of 30 × 30 µm, 16.2 pF (10.8 pF in the schematic split below) |
| Coupling capacitor | CinA, 4 cap_cmim of 30 × 30 µm, 5.4 pF | CinB, 4 cap_cmim of 30 × 30 µm, 5.4 pF |
| Base voltage at tt (ideal bias, behind 10 Ω) | 867.9 mV | 783.7 mV |

The emitter area ratio is 24/14 = 1.71 and the base offset is 84 mV at tt. Both currents are PTAT, because the bias cells copy PTAT reference currents. The base offset then follows from the mirrors, and it is 68 mV at ss_cold, 59 mV at ff_cold and 111 mV at ss_hot.

The bias cells must deliver these currents:

| Cell | Reference | Mirror ratio | Reference current at 27 °C |
|---|---|---|---|
| bias_a | 2 units, each with branch A's 22.9 Ω ballast | 12 | IREFA = 1.2 mA |
| bias_b | 2 units sharing 7 × RB, 35.49 Ω with its metal (rsil 0.929 × 3.37 µm, 34.83 Ω drawn) | 7 | IREFB = 0.15 mA |

## Derivation

### Stationary points

For a degenerated device the thesis (Chapter 5, Section 5.2.1) gives g3 ∝ I·(1 − 2F)/(1 + F)^5, with the device's own re counted in Re. Its extremes against bias current lie at F = 0.14 and F = 1.2, and the two are equal and opposite when gm_A/gm_B = 13.77. With I_A = 14.4 mA this sets I_B = 1.05 mA.

### Kit figures

These figures come from operating points of one npn13G2 unit (Nx = 1, Vce near 0.6 V, self-heating on) at the PTAT unit currents of both branches (an A unit at 0.6 mA and a B unit at 70 µA at 27 °C). The re column is the drop between the external and internal base-emitter voltage less the base-current term, divided by the emitter current. The rb column is the model's rbx with its temperature law plus rbi/qb as the model reports it. The runs are unit_tt, unit_ss_cold, unit_ss_hot and unit_ff_cold.

| Corner | re (Ω) | rb, A unit (Ω) | β, A unit | β, B unit | Is at 1 µA (A) | gm of A unit, model / Ic/(nf·VT) | rsil 2 × 5.3 µm (Ω) | cap_cmim 30 × 30 µm (pF) |
|---|---|---|---|---|---|---|---|---|
| tt | 28.4 | 83 | 715 | 799 | 1.06e-17 | 0.84 | 22.9 | 1.355 |
| ss_cold | 40.0 | 89 | 794 | 838 | 6.3e-23 | 0.88 | 20.2 | 1.489 |
| ss_hot | 33.5 | 96 | 271 | 319 | 6.7e-15 | 0.81 | 30.0 | 1.490 |
| ff_cold | 23.0 | 70 | 2611 | 2745 | 1.1e-22 | 0.88 | 16.1 | 1.220 |

The per-unit figures of the model card at 27 °C are Is = 1.20e-17 A, nf = 1.018, ikf = 2.25 mA, Cje = 2.18 fF and τf = 0.208 ps. At 0.6 mA a unit the model's high-injection and Early terms hold the intrinsic gm 16 % below Ic/(nf·VT). This acts as extra degeneration in branch A, which branch B at 75 µA a unit hardly sees.

### Same share of re and rsil

Over corners re moves by ×0.81 to ×1.41 and rsil by ×0.70 to ×1.31, each with its own law. If branch B's Re were mostly re, as it is with the thesis's area ratio of 3 and no RB, F_B would not follow F_A. The ratio F_A/F_B is independent of both laws when every unit of branch B sees the same share as a unit of branch A, which is the case when N_B·RB equals branch A's per-unit ballast. F_A/F_B is then the ratio of unit current densities.

By hand, F_A/F_B = 1.2/0.14 = 8.57 gives N_B = 24 × (1.05/14.4) × 8.57 = 15 and RB = 22.9/15 = 1.52 Ω. With 15 units branch B's g3 came out 10 % larger than branch A's in the DC sweeps below, because high injection raises branch A's effective F to about 1.37 (from gm_ideal/g1 − 1). With 14 units and RB = 22.9/14 = 1.63 Ω the two balance. The hand figures of F_A/F_B with the kit's re and rsil are then 7.89 at tt, 7.85 at ss_cold, 7.86 at ss_hot and 7.87 at ff_cold.

Branch A keeps 24 units and the 22.9 Ω ballast. Its g3 is within 1.3 % of its extreme at 14.4 mA (the extreme lies near 13 mA), and branch B's g3 is within 2.4 % of its own (near 0.85 mA).

The table gives the g3 residue of the pair, (g3_A + g3_B)/|g3_A|, from quasi-static DC sweeps of both branches with self-heating off. The second column is a branch B of 10 units and RB = 0.62 Ω, whose Re is mostly re and which is balanced at tt. The sweeps are the runs mix14 and reonly10.

| Corner | 14 units, RB = 1.63 Ω | 10 units, RB = 0.62 Ω | Branch A alone, quasi-static IM3 |
|---|---|---|---|
| tt | +1.6 % | −0.1 % | −42.4 dBc |
| ss_cold | −1.0 % | −13.2 % | −37.2 dBc |
| ss_hot | +2.2 % | +5.2 % | −44.8 dBc |
| ff_cold | +5.4 % | +0.4 % | −39.5 dBc |

### Base offset

With I·Re = F·VT in each branch, the offset is ΔVb = VT·(nf·ln(J_A/J_B) + F_A − F_B), where J is the current of one unit. The thesis's area ratio of 3 (Chapter 6, Section 6.2.1) gives J_A/J_B = 4.59 and ΔVb = 67.5 mV (the thesis's own design used 61 mV). The ratio chosen here gives J_A/J_B = 8.0 and ΔVb = 81.7 mV by hand at 27 °C. The simulated offset is 84 mV, mostly because of high injection in branch A.

### CB

The thesis (Chapter 5, Section 5.2.2) aligns the IM3 phases of the two branches with Ze = τf/Cje. With Ze = RB ∥ CB the zero of the feedback function stays at 1/τf and its pole moves to (1 + gm·RB)/(RB·(CB + Cπ)). The two coincide when RB·(CB + N_B·Cje) = τf, so the starting value is CB = τf/RB − N_B·Cje = 0.208 ps/1.63 Ω − 14 × 2.18 fF = 97 fF.

Note that npn13G2 is about ten times faster than the thesis's device, so this pole and zero lie near 760 GHz and the starting value changes nothing at 2 GHz. On the schematic with RB at 1.63 Ω a sweep placed the optimum near 10.8 pF, where RB·CB rotates branch B's emitter impedance by 0.22 rad at 2 GHz. With RB at 5.07 Ω on the drawn core the same 10.8 pF rotates it by 0.60 rad, so CB was swept again on the extraction (section On the drawn core) and is now 16.2 pF, 0.80 rad.

### Coupling capacitors

CinA and CinB are equal. The bases then see 0.997 (A) and 1.018 (B) of the RF voltage at IN at tt, and the ratio between them stays at 1.02 whatever the bias cell's RF impedance. With CinB at half of CinA the ratio moved between 1.012 and 1.038, and IM3 at tt moved by up to 5 dB.

## Verification

The figures below come from scratch runs with ideal bias on a scratch testbench. They are not sign-off runs, and their decks are not kept in the repository.

The testbench contains both branch cells as they are in cells/, the cascode cell with its cascode_bias cell, and the wire loads of alotone_core. A 50 Ω source drives IN through the input network of the top (series and shunt inductors, Rstab and the trap). The collector is fed through an ideal 1 µH choke and loaded with 22 Ω, AC-coupled to the supply. Each base is biased by a voltage source behind 10 Ω and 30 nH, which stands in for the bias cell's inductive output. A source of 10 Ω alone would shunt the base at 2 GHz. The source voltages are set by a DC search to the PTAT currents (14.4 mA and 1.05 mA at 27 °C). The two-tone run uses 1.99 and 2.01 GHz, a transient of 150 ns at a 5 ps maximum step, and the last 100 ns linearized onto 2048 points with the end point excluded. IM3 is the worse of bins 197 and 203 against bins 199 and 201 with `specwindow` set to none. The input level is corrected once so that each tone is within 0.2 dB of −3 dBm into the 22 Ω load.

### IM3 at −3 dBm per tone out

| Corner | Branch A alone | A + B | Improvement | Runs |
|---|---|---|---|---|
| tt | −42.8 dBc | −73.5 dBc | 30.7 dB | final_tt_a, final_tt_ab |
| ss_cold | −37.6 dBc | −57.9 dBc | 20.3 dB | final_ss_cold_a, final_ss_cold_ab |
| ff_cold | −41.4 dBc | −58.3 dBc | 16.9 dB | final_ff_cold_a, final_ff_cold_ab |
| ss_hot | −44.3 dBc | −66.8 dBc | 22.5 dB | final_ss_hot_a, final_ss_hot_ab |

At tt this is an OIP3 of +33.8 dBm at the collector, against +18.4 dBm for branch A alone. The runs final_ss_cold_ab_fine and final_ff_cold_ab_fine repeat two rows at a 1 ps step and agree within 0.01 dB.

### IM3 against CB

| CB | tt | ss_cold | ff_cold | Runs |
|---|---|---|---|---|
| 0 | −65.8 dBc | −56.0 dBc | −58.0 dBc | final_*_cb0 |
| 97 fF (starting value) | −65.8 dBc | −56.0 dBc | −58.0 dBc | final_*_cbstart |
| 2.7 pF | −67.3 dBc | −56.4 dBc | −58.2 dBc | final_*_cb2 |
| 5.4 pF | −69.1 dBc | −56.8 dBc | −58.3 dBc | m14cin4_*_cb4 |
| 8.1 pF | −71.2 dBc | −57.3 dBc | −58.4 dBc | m14cin4_*_cb6 |
| 10.8 pF (chosen) | −73.5 dBc | −57.9 dBc | −58.3 dBc | final_*_ab |
| 13.5 pF | −73.9 dBc | −58.5 dBc | −58.1 dBc | m14cin4_*_cb10 |
| 16.3 pF | −71.4 dBc | −59.2 dBc | −57.8 dBc | final_*_cb12 |

### IM3 against branch B's current

| I_B | tt | ss_cold | ff_cold | Runs |
|---|---|---|---|---|
| −10 % | −71.5 dBc | −59.7 dBc | −57.9 dBc | final_*_ib0.9 |
| nominal | −73.5 dBc | −57.9 dBc | −58.3 dBc | final_*_ab |
| +10 % | −72.6 dBc | −56.3 dBc | −59.1 dBc | final_*_ib1.1 |

### Other splits tried

These runs used CinB = 2.7 pF and CB = 4.1 pF.

| Branch B | tt | ss_cold | ff_cold | ss_hot | Runs |
|---|---|---|---|---|---|
| 15 units, RB 1.78 Ω (rsil 20 × 3.8 µm) | −68.9 dBc | −59.1 dBc | −55.9 dBc | −64.3 dBc | first_*_ab |
| 15 units, RB 1.53 Ω | −63.9 dBc | −62.4 dBc | −53.9 dBc | −65.7 dBc | mix15_*_ab |
| 14 units, RB 1.63 Ω | −68.3 dBc | −57.9 dBc | −56.0 dBc | −63.9 dBc | mix14_*_ab |

IM3 at tt with the chosen split and other stand-ins for the bias cell's output (10 Ω in series with the element named):

| Bias stand-in | CinB = 2.7 pF | CinB = 5.4 pF |
|---|---|---|
| 30 nH | −70.5 dBc | −73.5 dBc |
| 60 nH | −72.9 dBc | −72.9 dBc |
| 30 nH ∥ 430 Ω | −68.0 dBc | −74.3 dBc |
| 68 nH ∥ 430 Ω | −69.1 dBc | −74.2 dBc |

## Limits of these figures

The figures above hold with ideal bias. The first bias cells undid most of the cancellation (−44.0 dBc at tt with branch B, −43.9 dBc without it, runs real_tt_ab and real_tt_a), and a 100 nH inductor in series with each ballast in a scratch copy restored −69.5 dBc, which placed the fault in the RF path into the bias cells. The bias cells were redesigned (doc/notes/bias-helper-distortion.md). With them the whole amplifier gives −53.6 dBc at tt, −47.8 dBc at ss_cold, −51.4 dBc at ss_hot and −52.0 dBc at ff_cold, and −51.9 to −54.8 dBc over the 30 mismatch samples at tt (`signoff run` of commit 4e7690f). The gap to the ideal-bias figures has not been broken down yet, and CB and I_B have not been retuned with the final bias cells.

## On the drawn core

The split above was made on the schematic. On the extracted core, with the repaired input network and trap, IM3 improved at every corner as RB rose from 1.63 Ω to about 5 Ω, and RB is now 5.07 Ω with its metal (doc/notes/branch-b-degeneration.md). Branch B then no longer carries exactly the same share of rsil as branch A. The rows at every corner hold the result: on the repaired core IM3 is −49.14 dBc at ss_cold and −55.72 dBc at tt in the sign-off run of commit fcc598f (section CB on the drawn core).

### CB on the drawn core

CB was chosen with RB at 1.63 Ω. With RB at 5.07 Ω it was swept again on the extracted core, with capacitance added to or taken off branch B's emitter net in the testbench (an ideal capacitor from `xcore.xbrb.eb` to ground, negative below 10.8 pF). Each figure is the worse IM3 product at −3 dBm per tone out, with the lower and upper products in doc/notes/im3-asymmetry.md. The runs are `signoff sim signoff/alotone.toml twotone --corner CORNER --samples 0` on scratch copies of commit 630528a, the extraction before the tape-out repairs. A CB of 0 could not be run, because the transient stopped with the drawn capacitance all but cancelled.

| CB | tt | ss_cold | ff_cold |
|---|---|---|---|
| 2.7 pF | −54.7 dBc | −46.7 dBc | −54.3 dBc |
| 5.4 pF | −55.9 dBc | −47.5 dBc | −55.5 dBc |
| 10.8 pF (before) | −57.0 dBc | −48.8 dBc | −57.4 dBc |
| 13.5 pF | −56.7 dBc | −49.1 dBc | −57.5 dBc |
| 16.2 pF (chosen) | −56.0 dBc | −49.3 dBc | −57.2 dBc |
| 21.6 pF | −54.4 dBc | −49.3 dBc | −55.6 dBc |

ss_cold binds IM3 at every CB, so CB is set where ss_cold is best, at 16.2 pF, which costs 1.1 dB at tt, where the margin is widest. With 16.2 pF on the same scratch core, `signoff sim signoff/alotone.toml twotone --samples 30` gave −52.6 dBc at ss_hot and −58.2 to −53.2 dBc over the 30 mismatch samples at tt, against −58.3 to −54.5 dBc with 10.8 pF in the sign-off run of commit 3aea77f. 

The tape-out repairs then changed the core around branch B: 28 cascode units, the VB shunt regulator, the collector lanes and CB drawn as 12 MIMs. On the repaired core the sweep was repeated about 16.2 pF, with an ideal capacitor added to or taken off branch B's emitter net in the testbench as above, by `signoff sim signoff/alotone.toml twotone --corner CORNER --samples 0 -j 1` on scratch copies of commit fc1cccb. The 16.2 pF row is from the sign-off run of commit fcc598f in a clean-clone `make check`, whose circuit and benches for these figures are those of fc1cccb (a sign-off run of fc1cccb gave the same 16.2 pF figures). Each cell gives the lower and the upper product.

| CB | tt | ss_cold | ff_cold |
|---|---|---|---|
| 13.5 pF | −56.31 / −64.23 dBc | −48.98 / −53.19 dBc | −56.71 / −62.63 dBc |
| 16.2 pF (drawn) | −55.72 / −62.68 dBc | −49.14 / −54.35 dBc | −56.45 / −61.38 dBc |
| 18.9 pF | not run | −49.16 / −55.40 dBc | not run |
| 21.6 pF | −54.32 / −59.34 dBc | −49.07 / −56.26 dBc | −55.20 / −58.31 dBc |

The lower product binds at every corner and every CB. At ss_cold it stays within 0.2 dB from 13.5 to 21.6 pF, while tt and ff_cold lose 1.4 and 1.5 dB over the same range, so CB stays at 16.2 pF. In the same sign-off run the 30 mismatch samples at tt gave −57.81 to −53.18 dBc.

