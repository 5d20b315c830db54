# Gain trim drivers

## Design

The cascode of `cells/cascode.sp` has 13 fixed units with their bases on VB and four groups of unit pairs (1, 2, 4 and 8 pairs). Of each pair, one unit has its collector on COL and its base on VBMk, and the other has its collector on VCC and its base on VBDk, both emitters on E. With TRIMk low the COL-side net is on (at VB) and the VCC-side net is off (about 0.2 V below VB), and with TRIMk high the other way round. 28 units conduct at every code, and code n steers n of them into VCC.

Every base net is held by a shunt regulator of its own in `cells/trim_bias.sp`, because a follower has no headroom under VB at ss_cold. The parts of one driver (`trim_driver`) are:

| Instance | Nodes | Device and size | Purpose |
|---|---|---|---|
| xqa, xqb | VCC NET TAIL, DRIVE REF TAIL | npn13G2 Nx=1 each | error amplifier, bases at the full net level |
| xrt | TAIL SHUNT | rppd w=0.5u l=55u | tail, about 13 µA at tt |
| xrl | NET DRIVE | rppd w=0.5u l=103u | load of qb, sets the on level against VB |
| xcm | DRIVE NET | cap_cmim w=10u l=10u | compensation |
| xrr1, xrr2 | VB REF, REF LOW | rppd w=0.5u l=25u and l=126u | reference: REF is VB with the switch off and 0.83 VB with it on |
| xqsw | LOW SW FOOT | npn13G2 Nx=1 | reference switch |
| xrsw, xcsw | CTRL SW, SW VSS | rppd w=0.5u l=116u, cap_cmim w=25u l=25u | switch base delay, about 35 ns |

Each bit (`trim_bit`) has one driver for VBMk, controlled by TRIMk, and one for VBDk, controlled by the inverter output TRIMB (xqinv with 100 kΩ from TRIM and a 50 kΩ pull-up). The group's parts of each net sit in `trim_bias`:

| Group k | Shunt device | Feed resistor from VCC (rppd) | Decoupling |
|---|---|---|---|
| 1 | npn13G2 Nx=1 | w=0.5u l=26.2u | 1 × cap_cmim 22 × 22 µm |
| 2 | npn13G2 Nx=2 | w=1u l=30.3u | 2 × 22 × 22 µm |
| 4 | npn13G2 Nx=4 | w=2u l=33u | 4 × 22 × 22 µm |
| 8 | npn13G2 Nx=8 | w=4u l=34.4u | 8 × 22 × 22 µm |

Every shunt emitter and every tail resistor returns to the shared node SHUNT, which xrsh (rppd w=4u l=7.5u) ties to FOOT. SHUNT sits near 0.4 V, so DRIVE sits near 1.2 V and qb stays out of saturation with its base at the full net level (doc/notes/trim-driver-saturation.md). Because the pair compares the net with VB itself, no resistor ratio enters the on level. FOOT is the VB regulator's foot, so the foot switch turns every driver off with EN, and the inverters' emitters return to it as well.

The shunt device of a k-unit group is Nx = k, and its feed carries the error amplifier's own load on top of about 16 µA a unit, so that every shunt runs at the same current density as its pair and the on level is the same in every group (doc/notes/trim-on-level-groups.md). The VB regulator serves the 13 fixed units: its feed resistor is 3 × 5.3 µm (about 0.63 mA at tt, against 1.3 mA before) and its decoupling is 8 plates of 30 × 30 µm.

A change of code makes before it breaks. The reference switch of a net that turns off charges its base through xrsw to Vbe before REF falls, while the switch of a net that turns on leaves Vbe within a few nanoseconds of its control falling. TRIMk drives the COL-side switch directly and the VCC-side switch through the inverter, so in both directions and for every bit the net that turns on moves first.

## Hand figures

| Quantity | Hand figure |
|---|---|
| Ideal first step, 20·log10(1 − 1/28) | 0.32 dB |
| Ideal range at code 10 | 3.87 dB |
| Unit current against on level | about 2.5 % a millivolt |
| Off level | 0.17 VB, about 0.25 V at tt |
| Off unit current at ss_hot, 0.2 V below its partner, Vt = 30.9 mV | 0.15 % |
| Feed current, on and off, for each unit of a group at tt | 16 µA and 27 µA |
| Switch base delay, RC = 60 kΩ × 0.95 pF, to Vbe from 1.8 V | 0.64 RC, about 37 ns |
| VB regulator current saved | about 0.7 mA |

## Results

Every figure is from the schematic at code 0 unless stated. The cells are those of this note's commit. The figures of the `signoff sim` runs come from `signoff sim signoff/alotone.toml BENCH --corner CORNER --samples 0 --schematic -j 1` (or `-j 2` for several corners). The on levels, supply currents and the code sweep come from scratch decks of the whole amplifier with the harness of `benches/`: an operating point at code 0 and 15, an S21 sweep over the 16 codes with each code's operating point, a transient with TRIM edges of 10 ns, and a copy of the compress deck that saves the base nets. The compress bench at ff_cold stops with "timestep too small" at the start of the +8 dBm overdrive on the schematic, and did so with the cells before the trim as well (commit 81363c9), so the ff_cold compress figures are from the sweep alone (the deck stopped before the overdrive, as the model bench runs it). The overdrive rows at ff_cold were therefore not run on the schematic.

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| On level against VB, groups 1, 2, 4, 8 (mV) | +0.2, +0.3, +0.5, +1.2 | +3.1, +2.9, +3.1, +3.8 | −1.6, −1.1, −0.4, +1.0 | +0.3, +0.2, +0.2, +0.4 |
| Off level against VB, groups 1 to 8 (mV) | −216 to −214 | −167 to −162 | −204 to −197 | −231 to −229 |
| VCC-side on level at code 15, groups 1 to 8 (mV) | +0.2 to +1.2 | +3.1 to +3.9 | −1.5 to +1.0 | +0.3 to +0.4 |
| Supply current, code 0 and code 15 (mA, operating point) | 17.455, 17.560 | 13.456, 13.550 | 20.832, 20.920 | 14.049, 14.175 |
| Difference | +0.6 % | +0.7 % | +0.4 % | +0.9 % |
| TRIM pin current, code 15 (µA) | 22.9 | 17.6 | not run | 26.6 |
| S21 at code 0 (dB) | 18.77 | 17.93 | 17.23 | 19.98 |
| First step, code 0 to 1 (dB) | 0.341 | 0.345 | 0.332 | 0.346 |
| S21 at code 10 and 15 (dB) | 14.57, 11.43 | 13.68, 10.45 | 13.13, 10.09 | 15.75, 12.56 |
| S11 over the codes (dB) | −16.45 to −16.57 | −26.51 to −27.01 | −32.16 to −32.54 | −10.63 to −10.70 |
| Output P1dB (dBm) | 11.66 | 9.81 | 10.44 | 12.15 (sweep) |
| `cascode_base_sag` (mV) | 4.6 | 2.5 | 3.9 | 4.5 (sweep) |
| Trim net sag to the 1 dB point (mV) | 12 | 3.5 | 8 | not run |
| `cascode_unit_current` (mA) | 2.79 | 2.29 | 2.42 | 2.97 (sweep) |
| `overdrive_vcb` (V), `overdrive_recovery` (dB) | 1.81, 0.0017 | 1.41, 0.0016 | 1.46, 0.0003 | not run |
| `trim_loop_phase_margin` (deg) | 74.3 | 80.9 | 80.0 | 72.7 |
| `vb_loop_phase_margin` (deg) | 67.3 | 76.0 | 74.5 | 63.2 |
| VB impedance at 2 GHz (Ω) | 7.2 | 6.6 | 6.6 | 7.9 |
| `disable_current` at code 0 and 15 (µA) | 29.8, 29.8 | 23.6, 23.5 | 26.1, 26.0 | 34.5, 34.5 |
| Quiescent power at code 0 and 15 (mW) | 33.57, 33.76 | not run | not run | not run |
| `startup` (ns) | 42.5 | 48.1 | 19.7 | 55.7 |
| Rollett K at code 0 (code 15) | 19.4 | 19.8 | 22.4 | 16.0 (34.5) |
| IM3 and OIP3 at code 0 | −57.76 dBc, +25.88 dBm | not run | not run | not run |
| `im3_vs_reference` (dB) | 18.34 | | | |

The on level stays within −1.6 and +3.9 mV of VB at every corner. It is highest at ss_cold, where the tail has the least headroom, and lowest in the small groups at ss_hot, where beta is lowest. The first step exceeds 0.3 dB at every corner, and the steps rise monotonically to 0.72 dB at code 15.

Start-up takes 20 to 35 ns longer than with the 28 units on VB (19.9 ns at tt before), because the supply current settles only once the VCC-side switches have charged their delayed bases and the VCC-side nets have turned off. It stays far inside the specification's 1000 ns.

Output P1dB is 0.3 dB lower at tt than with the 28 units on VB (11.97 dBm before), because the trim nets sag more than VB beyond the 1 dB point, where their feeds no longer cover the bases' current.

At tt, a change of code settled within 0.1 dB of its final gain (taken from the DC current into COL, which splits as the signal current does) within 23 to 69 ns, and at ss_cold within 23 to 91 ns, for the steps 0 to 1, 1 to 0, 0 to 7, 7 to 8 and 8 to 7. In every step the net that turns on came within 30 mV of its final level 19 to 24 ns after the TRIM edge began, and the net that turns off left by 30 mV after 36 ns (COL side) and 59 ns (VCC side) at tt, and after 51 and 85 ns at ss_cold.

## Loop measurement

The `trim_loop` bench injects a test current into VBM8 and VBD8 in turn in the whole amplifier, at code 0 and at code 15, and takes each loop gain from Blackman's ratio of the net's impedance with the loop running and with the shunt device's base held to SHUNT at AC. It prints the margin of each of the four loops and their minimum as `pm_deg`. The on-state loops have the lower margin, because their DC gain is higher (about 29.6 dB against 22 dB at tt). The VB loop bench now nulls its loop to the core-level FOOT node, which became a port of `cascode_bias`.
