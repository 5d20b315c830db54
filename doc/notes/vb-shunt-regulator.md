# VB shunt regulator

## Design

The cascode base VB is held by an npn13G2 shunt regulator in `cells/cascode_bias.sp`, in place of the 68 Ω over 305 Ω divider that drew 4.5 mA. A feed resistor from VCC supplies VB, and two shunt units (qs1, qs2) return whatever the cascode bases do not take to the foot node. An emitter-coupled pair compares a tap of VB (R1 over R2) with a tap of VCC (R3 over R4). The reference-side device (qb) drives the shunt base (net DRIVE), which its load resistor pulls up from VB. A capacitor from DRIVE to VB compensates the loop. Every resistor returns to FOOT, so the EN foot switch cuts the whole regulator. The decoupling, the foot switch and the enable inverter are those of the divider.

Because both taps are ratios of rppd, VB follows 0.83 VCC as the divider did, and the pair cancels its own Vbe, so VB drifts with the pair's current imbalance alone.

| Instance | Nodes | Device and size | Purpose |
|---|---|---|---|
| xrf | VCC VB | rppd w=3u l=2.35u | feed, about 1.3 mA at tt |
| xqs1, xqs2 | VB DRIVE FOOT | npn13G2 Nx=1 each | shunt, about 0.6 mA each at rest |
| xcm | DRIVE VB | cap_cmim w=15u l=15u | compensation, about 0.34 pF |
| xr1 | VB SENSE | rppd w=1u l=47.75u | VB tap, upper |
| xr2 | SENSE FOOT | rppd w=1u l=140u | VB tap, lower |
| xr3 | VCC REF | rppd w=1u l=88u | VCC tap, upper |
| xr4 | REF FOOT | rppd w=1u l=143u | VCC tap, lower |
| xqa | VCC SENSE TAIL | npn13G2 Nx=1 | pair, sense side |
| xqb | DRIVE REF TAIL | npn13G2 Nx=1 | pair, reference side |
| xrt | TAIL FOOT | rppd w=0.5u l=18u | tail, about 35 µA at tt |
| xrl | VB DRIVE | rppd w=0.5u l=59u | load of qb, about 23 µA at tt |
| xqft1 to xqft4 | FOOT ENS VSS | npn13G2 Nx=1 each | foot switch, in place of the divider's one Nx = 4 device, whose collector bar is too narrow for 1.3 mA |
| xrft | EN ENS | rppd w=0.5u l=60u | foot switch base, unchanged |
| xcd1 to xcd14 | VB VSS | cap_cmim w=30u l=30u each | decoupling, unchanged |
| xqinv | ENB ENI VSS | npn13G2 Nx=1 | enable inverter, unchanged |
| xrinv | EN ENI | rppd w=0.5u l=180u | inverter base, unchanged |
| xrpu | VCC ENB | rppd w=0.5u l=38u | 20 kΩ pull-up, unchanged |

The 1 µm divider resistors take about 420 µm of rppd in all. They are 1 µm wide because a 1 % error of either ratio moves VB by about 15 mV, and the kit's width term is 0.01 µm.

## Hand figures

The hand figures take rppd at 258 Ω/sq with about 46 Ω·µm of heads, both read from the old divider's two resistors, and a 27 °C npn13G2 unit at Is = 1.2e-17 A.

| Quantity | Hand figure |
|---|---|
| VCC tap ratio R4/(R3 + R4) | 0.619 |
| VB tap ratio R2/(R1 + R2) | 0.745 |
| VB setpoint | 0.830 VCC, 1.49 V at tt |
| Feed resistor | 217 Ω, 1.37 mA from 0.30 V at tt |
| Tail at ss_cold | tap 1.06 V less a pair Vbe near 0.84 V, so 0.21 V |
| Reference device Vce at ss_hot | DRIVE near 0.80 V less the tail near 0.35 V, so about 0.45 V |
| DC loop gain at tt | about 28 dB |

The hand loop gain ignores the load's return to VB and the Early effect, and reads about 6 dB above the simulation.

## Results

Every figure below is from the schematic with estimated wire loads. When they were run, the drawn core still held the old divider. The figures of the drawn regulator are in doc/layout.md and in the sign-off run that the README names. The benches were run with `signoff sim signoff/alotone.toml BENCH --corner tt,ss_cold,ss_hot,ff_cold --schematic` on the cells of commit 2012d40, whose circuit is unchanged since (the compress figures with the bench of commit 7811927). The twotone run was stopped in its mismatch samples, so `im3_mismatch` was not run. VB at rest and the standing currents are from operating points of the whole amplifier in scratch decks with 0 V meters in the feed, the shunt and the foot. The divider's VB is from the same deck with the old cell and 28 cascode units.

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| VB at rest, divider | 1.4978 V | 1.4253 V | 1.4281 V | 1.5664 V |
| VB at rest, regulator | 1.4993 V | 1.4154 V | 1.4388 V | 1.5650 V |
| Difference | +1.5 mV | −9.9 mV | +10.7 mV | −1.4 mV |
| Sag to the 1 dB point (`cascode_base_sag`) | 5.9 mV | 2.6 mV | 6.6 mV | 4.6 mV |
| Shunt current at rest | 1.24 mA | 1.13 mA | 0.96 mA | 1.50 mA |
| Regulator current from VCC (foot) | 1.34 mA | 1.21 mA | 1.05 mA | 1.61 mA |
| Tail voltage | 0.34 V | 0.21 V | 0.35 V | 0.33 V |
| Reference device Vce | 0.51 V | 0.70 V | 0.46 V | 0.57 V |
| Phase margin (`vb_loop`) | 70.8° | 76.5° | 81.5° | 63.5° |
| Crossover | 133 MHz | 106 MHz | 85 MHz | 206 MHz |
| DC loop gain | 22.6 dB | 22.1 dB | 16.6 dB | 28.3 dB |
| VB impedance at 1 MHz | 15.8 Ω | 18.1 Ω | 32.2 Ω | 7.9 Ω |
| VB impedance at 2 GHz | 4.17 Ω | 3.79 Ω | 3.79 Ω | 4.62 Ω |
| VB impedance at 4 GHz | 2.09 Ω | 1.90 Ω | 1.90 Ω | 2.32 Ω |
| Quiescent power (`p_mw`) | 33.38 mW | 24.75 mW | 37.88 mW | 28.14 mW |
| Disable current | 29.5 µA | 22.9 µA | 25.3 µA | 34.4 µA |
| Disable isolation | −91.6 dB | −91.3 dB | −91.4 dB | −92.2 dB |
| Startup settling | 19.9 ns | 22.2 ns | 21.7 ns | 19.3 ns |
| S21 at 2.0 GHz | 18.75 dB | 17.91 dB | 17.24 dB | 19.96 dB |
| IM3 | −56.27 dBc | −48.32 dBc | −55.30 dBc | −48.83 dBc |

With the divider and 20 cascode units, the quiescent bench at tt gave 38.86 mW on the schematic of commit 10d951c, so the regulator saves 5.5 mW. The regulator current from VCC exceeds 1.5 mA at ff_cold only, where the supply is 1.89 V and the resistors are at bcs.

The current that the cascode bases draw from VB was read with a 0 V meter in series with the cascode base, in a scratch copy of the compress deck with a +8 dBm step. It is about 0.27 mA at the 1 dB point at tt, where the shunt carries 1.24 mA at rest. At +8 dBm available the bases draw about 1.5 mA at tt and 1.4 mA at ff_cold on average. The shunt current then falls to near zero at the RF troughs at ss_hot and ff_cold, and VB falls 42 mV at tt. The average base current stays positive at every corner at +8 dBm, so no reversed current had to be sunk in these runs.

## Cascode units and overdrive

The cascode has 28 units. The figures are from the compress bench (commit 7811927 with the cells of 2012d40) on the schematic.

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Cascode unit peak at the 1 dB point | 2.81 mA | 2.35 mA | 2.51 mA | 2.97 mA |
| Branch A unit peak at the 1 dB point | 2.69 mA | 2.14 mA | 2.40 mA | 2.89 mA |
| Cascode peak Vcb at +8 dBm available | 1.90 V | 1.46 V | 1.52 V | 2.33 V |
| Gain change 50 ns after the overdrive | 0.002 dB | 0.002 dB | 0.0005 dB | 0.005 dB |
| VB shift at +8 dBm | −42.5 mV | −9.6 mV | −34.7 mV | −35.9 mV |

No unit reaches the kit's ICMAX of 3.5 mA at the 1 dB point of any corner. The largest peak is at ff_cold, with about 15 % of margin, so 28 units hold.

## Failures on the way

The first regulator had its qb load returned to VCC. VB then sat 19.8 mV below the divider at ss_cold and 11.6 mV above it at ss_hot, because the load current changes less over temperature than the tail current. With the load returned to VB the two currents track better, and the spread fell to −9.9 to +10.7 mV.

Without xcm the loop had 43.8° of margin at tt with a crossover at 395 MHz. The DRIVE node and the shunt devices' input capacitance form a second pole near the crossover of the VB pole. The capacitor from DRIVE to VB closes a fast path round the shunt devices alone and lowers the crossover. At tt, 6, 9, 13 and 15 µm squares gave 45.7°, 53.7°, 65.5° and 70.8°. The 15 µm square was kept for the margin at ff_cold.

## Loop measurement

The `vb_loop` bench injects a test current into VB in the whole amplifier and takes the loop gain from Blackman's ratio of the VB impedance with the loop running and with the shunt base held to the foot at AC. Every loop of the regulator passes through the shunt devices' base-emitter voltage, and with VB shorted their current returns nowhere, so the shorted-port return ratio is zero. The null also moves xcm from DRIVE to ground, which can change the nulled impedance by at most about 2 % because xcm is about 2 % of the VB decoupling.

On the extracted core of the drawn regulator the row `vb_loop_phase_margin` gave 68.3° at tt, 74.3° at ss_cold, 79.7° at ss_hot and 59.8° at ff_cold (`signoff run signoff/alotone.toml` in `make check` on a clean clone of commit fcc598f), with the operating point started at the setpoint (doc/notes/vb-loop-operating-point.md).
