# Alotone core layout

The core `alotone_core` is drawn as one top cell by the Magic script `layout/alotone_core.tcl`. It holds both common-emitter branches, both bias cells, the cascode with its base regulator and enable, the gain trim and the trap capacitor CT. The external networks stay schematic. The GDS that `make layout` wrote on commit 1800f86, whose files under layout/ are those of commit 2b8641c, has an outline of 650.8 × 486.3 µm. In `signoff run signoff/alotone_core.toml` in `make check` on commit 2b8641c, the run that the README's results tables name, the core had an area of 316458 µm² and 4884 fF of extracted wiring capacitance.

![Core layout](layout.png)

## Building and checking

You build the GDS with `make layout`, which writes `build/layout/alotone_core.gds` in three steps:

1. `layout/npn_helpers.py` draws the Nx = 4 and Nx = 3 helper transistors with the kit's KLayout PCell (`npn13G2` in library SG13_dev).
2. Magic runs the script with the kit's rc file. It reads the fixed npn13G2 cell from `sg13g2_pr.gds` and the helper cells read-only, and it draws rsil, rppd and cap_cmim with Magic's generators.
3. `layout/extblock.py` adds EXTBlock (111/0) over the body and heads of every rppd, grown by 0.18 µm, because Magic writes rppd without it and would not see the device when the GDS is read back.

`signoff run signoff/alotone_core.toml` then checks the drawn core. `make layout-png` redraws the picture above with `scripts/layout_png.py`.

The figures below are from `signoff run signoff/alotone_core.toml` in `make check` on a clean clone of commit fcc598f (SIGNOFF PASS), on the core before the gain trim. The same run on commit 60058ee, which draws the same core, gave the same figures. The README's results tables give the checks of the present core.

| Check | Result |
|---|---|
| DRC (kit KLayout deck) | 0 errors |
| LVS (Magic and netgen) | match, 179 devices and 8 ports |
| S21 at 2.0 GHz on the extraction, tt / ss_cold / ss_hot / ff_cold | 18.59 / 17.57 / 16.89 / 19.96 dB (at least 12 dB) |
| Extracted wiring capacitance | 1.84 pF |
| Planted layout fault (one branch A emitter link left out) | caught by LVS |

On commit 60058ee, with the regulator drawn and CB at 12 MIMs, `signoff sim signoff/alotone.toml twotone --corner tt --samples 0 -j 1` gave IM3 of −55.72 dBc (lower product, the upper at −62.68 dBc) and OIP3 of +24.87 dBm at tt on the extraction. On commit 3e52653, with the divider and CB at 8 MIMs, the same command gave −56.96 dBc and +25.49 dBm. The other corners of the two-tone bench were not run in those two commands. In the sign-off run of commit fcc598f the two-tone bench gave −55.72 dBc at tt, −49.14 dBc at ss_cold, −52.29 dBc at ss_hot and −56.45 dBc at ff_cold (the lower product at every corner).

## Gain trim

The trim is drawn in two parts. `layout/alotone_core.tcl` draws the trim's cascode units, their base tracks, the VB decoupling and the paths that join the trim drivers to the rest of the core. `layout/trim_bias.tcl` draws the drivers of `cells/trim_bias.sp` with their decoupling as one block above everything else (doc/notes/trim-block-layout.md), with its lower-left corner at x 60 µm, y 268 µm. The outline at the top of this guide includes the block. Before the trim the core measured 588.9 × 244.2 µm.

| Region | Contents |
|---|---|
| COL row (y 158 µm) | The 28 units at a 7.2 µm pitch, as before. From the left they carry VB, VBM8, VBM2, VB, VBM8, VB, VBM4, VB, VBM8, VB, VBM4, VBM8, VB, VBM1, VB, VB, VBM8, VBM4, VB, VBM8, VB, VBM4, VB, VBM8, VB, VBM2, VBM8, VB, so every group is spread symmetrically about the row's centre |
| Base tracks (y 151 to 156.1 µm) | One Metal2 track for each of VB (1.4 µm), VBM1, VBM2, VBM4 and VBM8 (0.6 µm) under the row. Each base drops on Metal1 to its own track |
| COL bus | A 4 µm stack from Metal1 to Metal5 for each unit, joined by continuous TopMetal1 and TopMetal2, so that the gaps between the stacks are free below TopMetal1 |
| VCC-side row (y 175.5 µm) | 15 units, each over one gap of the COL row (gaps 1, 2, 4, 6, 8, 10, 11, 13, 15, 16, 18, 20, 22, 24 and 25), so each group is spread about the centre as on COL. Each emitter drops straight onto a 1.5 µm riser of Metal3 to Metal5 that rises through its gap from the emitter bus. The collectors join a 4 µm stack from Metal1 to TopMetal2 (VCC) |
| VBD tracks (y 169.5 to 172.8 µm) | One 0.6 µm Metal2 track for each of VBD1 to VBD8 under the VCC-side row |
| VB decoupling | 8 MIMs of 30 × 30 µm in 4 × 2 above the VCC-side row |
| Trim risers (x 267.8 to 275.5 µm) | One Metal3 riser for each of the eight trim base tracks beyond the row's right end, up to a Metal4 jog under the block |
| Left edge | VCC on a 6 µm TopMetal2 riser (x −8 to −2 µm) from its trunk to the VCC-side row and on to the block, FOOT on a 2 µm Metal5 riser (x −12 to −10 µm) from the foot switch's bus, and VB on its TopMetal1 riser at x 63.5 µm. Each reaches its pin on the block through its own jog |

The VCC port is labelled on the TopMetal2 riser, so that the VCC-side units' collector current never crosses the 2 µm Metal4 trunk of the bias cells, and the TRIM0 to TRIM3 ports are Metal4 trunk ends at the block's left edge.

At code 15 the VCC-side units carry 15 of 28 units' current. At the 1 dB point of ff_cold the cascode current is about 40 mA (30.3 mA at tt in the density bench), so the VCC-side path is counted for 22 mA, 1.4 mA a unit, against the limits of the SG13G2 Process Specification, Section 2.15. The current-density check follows COL at code 0 only, so this path is counted by hand.

| Piece | Layer | Width or cuts | Design current | Limit |
|---|---|---|---|---|
| Collector stub of a unit | Metal1 | 1.85 µm | 1.4 mA | 1.85 mA |
| Collector stack of a unit | Via1 to Via4, TopVia1, TopVia2 | as the COL units' | 1.4 mA | 38, 49 and 60 mA |
| VCC-side bus along the row | TopMetal2 | 4 µm | 22 mA | 64 mA |
| Join to the left riser | TopMetal2 | 4 µm | 22 mA | 64 mA |
| Left riser to the VCC port | TopMetal2 | 6 µm | 22 mA | 96 mA |
| Emitter riser of a unit | Metal3 to Metal5 | 1.5 µm each | 1.4 mA | 9 mA |

## Floorplan

The rows are described from the bottom edge upwards.

| Region | Contents |
|---|---|
| Device row (y 4 to 30 µm, x 4 to 428 µm) | The cascode base regulator (below), the enable inverter (rft, qinv, rinv, rpu), then bias A and bias B, apart from their reference pairs, and at the row's right end the helpers' supply filter resistor rh, whose VCC head leaves the cell on its full Metal2 width and drops to the VCC trunk 2 µm wide. Every low-current terminal rises on Metal3 |
| Channel (y 33 to 68.5 µm) | 24 Metal4 tracks. Every pin drops to its trunk on Metal3. Trunks are 0.5 µm wide at a 1.4 µm pitch, except VCC and VSS, which are 2 µm, and VCCH (the helpers' filtered supply), which is 1 µm. The regulator's local nets (SENSE, REF, TAIL and DRIVE) share tracks with nets that lie elsewhere along the channel, at least 5 µm from their ends. Bias A's loop nets and bias B's lie in two groups with the VCC trunk between them, because coupling between them cost bias A's loop 3° of margin (doc/notes/bias-loop-extracted.md). VB has no trunk |
| Capacitor row (y 80 to 111 µm) | CT (two MIMs) beside IN, CinA under branch A, CinB under branch B, then the bias capacitors, bias A's and bias B's 10 µm apart, and 10 µm beyond them the helpers' filter capacitor ch (36 × 36 µm, top plate on VCCH). The IN top plates are joined on TopMetal1 |
| Branch A (x 68 to 228 µm, rows at y 126 and 142 µm) | Two rows of 13 units. Each unit is an npn13G2 with its rsil ballast to the right, both vertical. Bias A's reference pair fills the centre column of both rows, with the same ballast in the same orientation, so its centroid is the array's centre. Each row's collectors join a 2 µm Metal1 and Metal2 bus, and a Metal3 lane in every column gap joins both buses to the cascode |
| Ground point (x 232 to 282 µm) | RB and the TopMetal2 region where branch A's ground plate, RB's return and every other ground meet. The VSS port is labelled here |
| Branch B (x 286 to 414 µm) | One row of 16 units. Bias B's reference pair takes the two centre places, and its shared ballast rr sits beneath them in the orientation of RB |
| Cascode (y 158 µm, x 70 to 264 µm) | 28 units at a 7.2 µm pitch (`cascode_units` in the script), 13 fixed and 15 COL-side trim units (see Gain trim). Emitters on a Metal3 to Metal5 bus, collectors on a Metal1 to TopMetal2 bus |
| Decoupling CD | 8 MIMs in 4 × 2 above the VCC-side trim row, top plates on VB |
| Phase trim CB | 12 MIMs in 4 × 3 above branch B, top plates on branch B's emitter net |
| Foot return | A 6 µm TopMetal2 strap along the bottom of the device row from the foot switch to x 232 to 240 µm, where it turns up and ends on the ground point |

The net EB (14 emitters, RB's top and the CB plates) runs on an 8 µm TopMetal1 strip over branch B. Every emitter reaches it through a stack of 42 cuts a level. RB's bottom terminal stacks straight onto the TopMetal2 ground point. Branch A's ballast feet join a Metal4 to TopMetal2 bus under each row, and both buses lie under one 20 µm TopMetal2 plate that ends at the ground point.

| Port | Layer | Place |
|---|---|---|
| IN | TopMetal1 | joined input plates, over CinA |
| COL | TopMetal2 | cascode collector bus, x 155 to 175 µm |
| VSS | TopMetal2 | ground point |
| TRAP, EN, IREFA, IREFB | Metal4 | left end of their channel trunks |
| VCC | TopMetal2 | riser at the left edge, beside the VCC trunk's end |
| TRIM0 to TRIM3 | Metal4 | left ends of their trunks in the trim block |

The branch A emitters that the benches probe (`xcore.xbra.e1` to `xcore.xbra.e24`) are labelled `xbra_e1` to `xbra_e24` in the top cell, row by row from the lower left. Without the labels, the 24 matched emitter nets cannot be told apart and the extraction names them after the device.

## Cascode base regulator

The regulator of `cells/cascode_bias.sp` sits at the left end of the device row, under the VB riser (x 62.5 to 65.5 µm). Its high-current path is drawn by hand, and its other parts with the same row helpers as the bias cells.

The four foot units (xqft1 to xqft4) and the two shunt units (xqs1, xqs2) form one row of six npn13G2 at a 7.2 µm pitch, from x 8.0 µm at y 20 µm. The shunt emitters and the foot collectors meet on a 2 µm Metal2 bus (FOOT) just above the units, and the bases of each group are joined on Metal1 below them. The shunt collectors rise through Metal1 to Metal5 stacks onto a Metal5 VB bus (y 21.8 to 31.3 µm). The same bus takes the lower head of the feed rf, the tops of r1 and rl, and the bottom plate of the Miller capacitor cm, and it overlaps the riser to the cascode. Both heads of rf leave the cell on their full Metal2 width. The upper head is fed by a 2 µm Metal3 drop from the 2 µm VCC trunk, 51 µm from the VCC port. The foot emitters stack from Metal2 to TopMetal2 onto the foot return strap, so the regulator current never shares the VSS trunk with the bias cells.

To the right of cm follow the loop resistor rl, the sense divider r1 and r2, the tail rt, the pair qa and qb, and the reference divider r4 and r3, each drawn as straight rppd segments in series. r1 is drawn as three segments of 15.92 µm (47.76 µm in all, within LVS's 1 % of the 47.75 µm in the cell). The current-density check bounds the current of each segment by 2 V across its own body, and with five segments of 9.55 µm that bound put 0.81 mA into the 0.24 µm Metal2 joins, over their 0.6 mA.

The cascode bases join a 2.1 µm Metal1 bus doubled by a 2 µm Metal2 bus, with Via1 along its whole length. VB enters it at the left end through a Metal1 to TopMetal1 stack at x 63.5 µm, where the TopMetal1 riser to the decoupling CD also starts.

The pieces below carry the regulator current. The density check puts the core's whole supply current (`icore_ma`, 2.38 mA at tt and 2.82 mA at ff_cold at the 1 dB point, with the trim's drivers) through every piece of VB and VCC, from the feed to each load in turn. The limits are those of the SG13G2 Process Specification, Section 2.15.

| Piece | Layer | Width or cuts | Limit |
|---|---|---|---|
| VCC trunk from the port to the feed | Metal4 | 2 µm | 4 mA |
| Drop to the feed's upper head | Via3, Metal3, Via2 | 16 cuts, 2 µm, 15 cuts | 6.4, 4 and 6 mA |
| Each head of rf (4 × 7.15 µm), inside the generated rppd cell | contacts, Via1 | 11, 9 | 3.3 and 3.6 mA |
| Lower head of rf to the VB bus | Via2 to Via4 | 15 a level | 6 mA |
| VB bus | Metal5 | 9.5 µm | 19 mA |
| Shunt collector stub | Metal1 | 3.2 µm | 3.2 mA |
| Shunt collector stack | Via1 to Via4 | 24 a level | 9.6 mA |
| FOOT bus | Metal2 | 2 µm | 4 mA |
| Foot collector onto the bus, each unit | Via1 | 16 | 6.4 mA |
| Foot emitter stack, each unit | Via2 to Via4, TopVia1, TopVia2 | 30 a level, 9, 1 | 12, 12.6 and 10 mA |
| Foot return strap | TopMetal2 | 6 µm along the row, 8 µm up to the ground point | 96 mA |
| VB riser | Metal5 | 3 µm | 6 mA |
| Stack onto the cascode base bus | Via1 to Via4, TopVia1 | 35 to 40 a level, 12 | 14 mA |
| VB track under the cascode row | Metal2 | 1.8 µm | 3.6 mA |

The cuts are counted in the GDS written by `make layout`. Under each 3.2 µm stub lies the collector bar of the kit's npn13G2 cell, 1.85 µm of Metal1 (1.85 mA). The check sends the whole `icore_ma` into one shunt collector at a time, 2.82 mA at ff_cold, which the 3.2 µm stub carries at 0.88 of its limit; the bar alone would be over it.

The regulator on the extracted core gave the figures below. The tt column is from `signoff sim signoff/alotone.toml compress quiescent disable startup vb_loop --corner tt --samples 0 -j 1` on commit 60058ee. The other corners are from the compress bench at ss_cold and ss_hot on the same commit, and from the compress, disable and startup benches at ff_cold and the disable and startup benches at ss_cold and ss_hot on commit b8d1b9e, which draws the same core. The phase margins at every corner are from the vb_loop bench on commit 5bd6a0b, whose operating point starts at the regulator's setpoint (doc/notes/vb-loop-operating-point.md). The quiescent power is budgeted at tt only, and the cells marked "not run" were not simulated.

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Cascode base sag at the 1 dB point (`cascode_base_sag`, at most 30 mV) | 8.1 mV | 3.1 mV | 8.5 mV | 7.6 mV |
| Output P1dB (`op1db`) | 12.52 dBm | 10.78 dBm | 11.11 dBm | 13.83 dBm |
| VB loop phase margin (`vb_loop_phase_margin`, at least 45°) | 68.3° | 74.3° | 79.7° | 59.8° |
| Quiescent power (`quiescent.p_mw`) | 33.36 mW | not run | not run | not run |
| Supply current with EN low (`disable_current`) | 29.3 µA | 22.7 µA | 25.2 µA | 34.1 µA |
| Start-up time (`startup`) | 20 ns | 25.9 ns | 21.9 ns | 25.1 ns |
| VB impedance at 2 GHz | 4.13 Ω | 3.76 Ω | 3.76 Ω | 4.57 Ω |

## Emitter path resistance

The extraction is capacitance only, so no simulated row sees the metal in the emitter paths. The squares and cuts below are counted from the drawn geometry with the kit's typical sheet resistances in `libs.tech/parasitics/itf/sg13g2_typ.itf`: Metal2 to Metal5 0.088 Ω/sq, TopMetal1 0.018 Ω/sq, TopMetal2 0.011 Ω/sq, 9 Ω for each Via1 to Via4 cut, 2.2 Ω for each TopVia1 and 1.1 Ω for each TopVia2. Magic's extraction file gives 0.103, 0.021 and 0.015 Ω/sq for its high corner. Where current enters along a strip, one third of its squares is counted, which gives the mean voltage drop.

Branch B's emitter net and RB's return, in series with RB:

| Path | Layer | Size (µm) | Squares or cuts | Resistance (Ω) |
|---|---|---|---|---|
| Emitter stacks, 14 in parallel | Via2 to Via4, TopVia1 | 5.6 × 1.2 | 42 a level, 6 TopVia1 | 0.072 |
| EB strip, RB to the first unit | TopMetal1 | 22.5 × 8 | 2.8 sq | 0.051 |
| EB strip along the units | TopMetal1 | 120 × 8 | 15 sq, 5 counted | 0.090 |
| RB top terminal stack | Via2 to Via4, TopVia1 | 6.5 × 5.1 | 154 a level, 48 TopVia1 | 0.221 |
| RB bottom stack to the ground point | Via2 to Via4, TopVia1, TopVia2 | 6.5 × 6.5 | 196 a level, 57 TopVia1, 6 TopVia2 | 0.360 |
| Total in series with RB | | | | 0.79 |

The cuts of both RB stacks are counted in the GDS written by `make layout`. RB is drawn 10.5 × 5.14 µm (4.28 Ω), wide enough that the 31 contacts and 25 Via1 cuts of each head carry branch B's 7.4 mA at the 1 dB point of ff_cold. With its wiring, branch B's emitter sees 5.07 Ω, the value chosen in doc/notes/branch-b-degeneration.md.

Branch A, for each unit (and for each of bias A's reference units, which are drawn alike):

| Path | Layer | Size (µm) | Squares or cuts | Resistance (Ω) |
|---|---|---|---|---|
| Emitter link to the ballast | Metal2 | 4.2 × 1.4 | 3.0 sq | 0.26 |
| Rise to the ballast's top terminal | Metal2 | 2.0 × 1.8 | 1.1 sq | 0.10 |
| Ballast foot to its stack | Metal2 | 3.2 × 1.9 | 1.7 sq | 0.15 |
| Foot stack to the ground bus | Via2, Via3 | 3.4 × 3.1 | 49 a level | 0.37 |
| Total for each unit | | | | 0.88 |

This is 3.8 % of the 22.9 Ω ballast. The ground plate shared by all 24 units is 190 × 20 µm of TopMetal2, 9.5 squares of which one third is counted, so it adds 0.035 Ω in common to branch A (the TopMetal1 and Metal4 buses beneath it are left out). The ground point itself adds nothing, because RB's return, branch A's plate and the VSS label lie on the same TopMetal2 region.

Bias B's reference ballast rr has 0.66 Ω of wiring: 0.13 Ω in the two emitter links, 0.17 Ω in the Metal2 and Metal3 link to rr, 0.09 Ω below rr, 0.21 Ω in its stack (304 cuts a level, 90 TopVia1, 12 TopVia2) and 0.06 Ω in the TopMetal2 strip to the ground point. The drawn rr is 34.83 Ω, so with its wiring it is 35.49 Ω, 7 times RB with its wiring, and the mirror keeps its ratio.

## Collector path

The collector net E runs from both rows of branch A to the cascode emitters without a horizontal bus that carries a whole row. A 2 µm Metal3 lane is placed in each of the 14 column gaps (x 8 to 10 µm right of each column, and one left of the first). It takes 16 Via2 cuts from the lower row's bus and 16 from the upper row's bus, and above the upper row it is doubled on Metal4 (88 Via3 cuts) up to the cascode. There it meets a 2.5 µm emitter bus of Metal3, Metal4 and Metal5 that runs over all 28 cascode emitters, each of which drops onto it through 9 Via2 cuts. Branch B's collectors reach the upper row's bus along its extension to the right, which is doubled on Metal2 to Metal4 because branch B's current rises to about 6 mA at the 1 dB point (class AB). The cascode collectors rise through a 4 µm stack from Metal1 to TopMetal2, and the COL port is on that TopMetal2 bus near its middle.

The sizes are set for 40 mA DC on E and on COL at the 1 dB point of ff_cold, the worst corner, with 1.4 mA DC for each branch A unit and for each cascode unit. The limits are those of the SG13G2 Process Specification, Section 2.15.

| Piece | Layer | Width or cuts | Design current | Limit |
|---|---|---|---|---|
| Branch A or cascode collector stub | Metal1 | 1.85 µm | 1.4 mA | 1.85 mA |
| Row bus between a unit and its lane | Metal1 and Metal2 | 2 µm each | 1.4 mA | 6 mA |
| Lane onto each row bus | Via2 | 16 cuts | 2.8 mA | 6.4 mA |
| Lane between the rows | Metal3 | 2 µm | 2.8 mA | 4 mA |
| Lane above the upper row | Metal3 and Metal4 | 2 µm each | 4.8 mA (last lane, with branch B) | 8 mA |
| Cascode emitter drop | Via2 | 9 cuts | 1.4 mA | 3.6 mA |
| Branch B's join to the last lane (x 227 to 290 µm) | Metal1 to Metal4 | 2 µm each, 524 to 528 cuts a level | 8 mA | 14 mA |
| Emitter bus beyond the last lane (5 units) | Metal3 to Metal5 | 2.5 µm each | 7.1 mA | 15 mA |
| Collector stack, for each cascode unit | Via1 to Via4, TopVia1, TopVia2 | 96 a level, 35, 6 | 1.4 mA | 38, 49 and 60 mA |
| COL bus either side of the port | TopMetal2 | 4 µm | 20 mA | 64 mA |

The cuts are counted in the GDS written by `make layout` on commit 3e52653, and those of branch B's join on commit 60058ee. Current flows to the nearest lane, so the design currents assume that each lane takes the units on either side of it. The project's own current-density check, which solves the current in each piece, is what you use to confirm these margins on a simulated corner.

The resistance of the collector path is counted as the emitter paths are below, with Metal1 at 0.110 Ω/sq. For one unit of the upper row of branch A:

| Path | Layer | Size (µm) | Squares or cuts | Resistance (Ω) |
|---|---|---|---|---|
| Collector stub | Metal1 | 3.15 × 1.85 | 1.7 sq | 0.19 |
| Row bus to the nearest lane | Metal1 and Metal2 | 3 × 2 | 1.5 sq each | 0.07 |
| Lane onto the row bus | Via2 | 2 × 2 | 16 cuts | 0.56 |
| Lane up to the emitter bus | Metal3 and Metal4 | 10.6 × 2 | 5.3 sq each | 0.23 |
| Total for each unit | | | | 1.05 |

A unit of the lower row also crosses 16 µm of Metal3 lane between the rows (8 squares, 0.70 Ω) and enters through the lower row's Via2, so it sees 1.75 Ω. Both figures are small beside the 18 Ω that a cascode unit's emitter presents at 1.4 mA. Each lane serves about two units, so the drop across a lane is about twice what one unit's current gives.

For each cascode unit, the emitter sees 1.0 Ω in its 9 Via2 cuts and about 0.07 Ω along the emitter bus to the nearest lane. The collector sees 0.19 Ω in its stub and 0.62 Ω in its stack up to TopMetal2 (0.38 Ω in Via1 to Via4, 0.06 Ω in TopVia1 and 0.18 Ω in TopVia2). In common, the TopMetal2 COL bus is 22.8 squares on either side of the port, one third of which is counted, so it adds 0.04 Ω with both halves in parallel.

## Substrate ties

The device row, branch A, branch B and the cascode are each ringed by ptap bars 0.8 µm wide (p+ Activ with pSD, a row of contacts and Metal1). A ring is left open where a Metal1 bus has to leave it, for example the upper row's collector bus where it continues to branch B and the cascode's base bus where it meets the VB riser. The bar between branch A and the cascode is shared by both rings and runs on into branch B's ring.

| Ring | Tied to VSS by |
|---|---|
| Branch A | a Metal2 strap with Via1 from the bottom bar to every ballast foot |
| Cascode and the shared bar | a Metal1 to TopMetal2 stack onto the ground riser of CB (x 277.5 to 281.5 µm) |
| Branch B | the bottom bar joins rr's guard ring, which is tied to rr's grounded foot |
| Device row | Metal1 stubs from the bottom bar to every resistor's guard ring, and through the grounded resistors to the VSS trunk |

Every ballast of branch A, RB and rr has its guard ring tied to its own grounded foot through a row of Via1 cuts on the ring's lower side. LVS treats ptap1 as a wire, so the rings only join VSS in the extracted netlist. The foot switch's emitters do not touch the device row's ring or the VSS trunk. They return on their own TopMetal2 strap to the ground point.

## Current density

The wires and vias of the high-current nets are checked against the kit's DC limits (SG13G2 Process Specification, Section 2.15, 11 years at 105 °C) by the bench `density` (`layout/density.tcl`), whose row `current_density` must report no violation at every corner. The bench simulates the compress sweep on the extracted core (without the +8 dBm overdrive that follows it in the compress bench), takes the DC currents at the output 1 dB point (`icol_ma`, `ia_ma`, `ib_ma` and `icore_ma` of `compress.table`), and runs `layout/density.py` on `build/layout/alotone_core.gds`. You can run the geometry alone on a currents file of `name = value` lines:

```
$PYTHON_EXE layout/density.py --gds build/layout/alotone_core.gds --currents currents.txt
```

The check finds every net by its label (`COL`, `E`, `VSS`, `VCC`, `VB`, `xbrb_eb` and `xbra_e1` to `xbra_e24`) and every device from the instances in the GDS. A cascode unit is an npn13G2 with its emitter on E and its collector on COL, a branch A unit has its collector on E and its emitter on an `xbra_e` net, and a branch B unit has its collector on E and its emitter on `xbrb_eb`. Each net's metal is cut into horizontal bands, meshed, and solved for the currents that enter at the device terminals and the port labels, with the sheet and via resistances given above (Metal1 0.110 Ω/sq). The current through each wire is judged at its chord across the current, and each via cluster's current is divided by its cuts. Current is shared equally among the units of a branch and of the cascode.

VCC and the VB source path carry the core's supply current `icore_ma` from their feed to each load in turn, unless the resistor's body at 2 V allows less, so every piece of them is judged at that current. The VB source path is VB, every net one resistor away from it, and the foot net (FOOT) of the shunt units, whose collectors are on VB. With the regulator, the nets one resistor away from VB are the inner nodes of r1 and rl, because each rppd segment is its own device in the GDS. On FOOT the current enters at the shunt emitters and leaves at the foot switch's collectors and at the divider and tail resistors, and the foot switch's emitters return it into VSS. The beta helpers' collectors on VCCH carry only base currents and are not judged, and the filter resistor rh between VCC and VCCH is judged like every other resistor on VCC, at the core's supply current. The contacts of every resistor head on a judged net are checked at 0.3 mA a contact.

The 2 V bound is conservative for the regulator's resistors. It puts 0.59 mA into a 0.24 µm Metal2 join of an rppd segment on FOOT, where the divider and the tail carry tens of microamps, and that join is the worst piece of the core at every corner.

The figures below are from the closing sign-off run, `signoff run signoff/alotone.toml` in `make check` on a clean clone of commit fcc598f. Every corner reports `violations = 0`.

| Corner | `icol_ma` | `ia_ma` | `ib_ma` | `icore_ma` | Worst ratio | Worst on the collector path |
|---|---|---|---|---|---|---|
| tt | 31.46 | 25.76 | 6.14 | 1.62 | 0.99 (FOOT join) | 0.84, E, a 2 µm Metal3 lane (3.37 mA) |
| ss_cold | 25.73 | 20.32 | 5.52 | 1.42 | 0.99 (FOOT join) | 0.71, E, a 2 µm Metal3 lane (2.84 mA) |
| ss_hot | 29.32 | 24.57 | 5.21 | 1.49 | 0.99 (FOOT join) | 0.76, E, a 2 µm Metal3 lane (3.05 mA) |
| ff_cold | 34.96 | 27.81 | 7.45 | 1.82 | 0.99 (FOOT join) | 0.96, E, a 2 µm Metal3 lane (3.86 mA) |

At ff_cold, the worst corner, each net is judged as follows:

| Net | Current (mA) | Narrowest metal that carries current | Worst wire | Worst cut cluster | Worst ratio |
|---|---|---|---|---|---|
| COL | 34.96 | TopMetal2 4.12 µm (17.46 mA) | Metal1 1.85 µm stub (1.25 mA) | Via3, 3304 cuts (34.96 mA) | 0.67 |
| E | 35.27 | Metal1 158.2 µm (13.91 mA) | Metal3 2.0 µm lane (3.86 mA) | Via2, 9 cuts (1.26 mA) | 0.96 |
| xbrb_eb | 7.45 | TopMetal1 6.0 µm (2.92 mA) | Metal2 10.23 µm below RB (7.45 mA) | Via1, 25 cuts in RB's head (7.45 mA) | 0.75 |
| VSS | 37.08 | TopMetal2 20.12 µm (22.09 mA) | Metal1 0.21 µm (0.13 mA) | Via1, 25 cuts in RB's head (7.45 mA) | 0.75 |
| VCC | 1.82 | Metal3 2.0 µm (1.82 mA) | Metal4 2.0 µm trunk (1.82 mA) | Via1, 7 cuts in rf's head (1.82 mA) | 0.65 |
| VB | 1.82 | Metal2 0.7 µm (0.48 mA) | Metal1 3.2 µm shunt collector stub (1.82 mA) | Via1, 1 cut in rl's head (0.26 mA) | 0.65 |
| Inner node of rl | 0.26 | Metal2 0.24 µm | Metal2 0.24 µm join (0.26 mA) | Via1, 1 cut (0.26 mA) | 0.65 |
| Inner node of r1 | 0.48 | Metal2 0.24 µm | Metal2 0.24 µm join (0.48 mA) | Via1, 2 cuts (0.48 mA) | 0.81 |
| FOOT | 1.82 | Metal2 0.24 µm (0.59 mA) | Metal2 0.24 µm join (0.59 mA) | Via1, 2 cuts (0.59 mA) | 0.99 |
| xbra_e1 to xbra_e24 | 1.16 each | Metal2 1.4 µm | Metal2 1.4 µm link (1.16 mA) | Via1, 5 cuts (1.16 mA) | 0.58 |
| Resistor contacts | | | | | 0.87 |

The check takes about 9 s for the geometry. The first drawing of the regulator failed it in r1 and in branch B's collector join, and the next failed only at ff_cold, in the 22 contacts of each of RB's heads (doc/notes/regulator-layout-density.md).

The planted fault `tests/cases/fault_layout_narrow_strap.patch` draws one branch A emitter link at 0.2 µm. In the faults group of the same run, with the fault applied and the layout rebuilt, `current_density` read 1 violation at every corner, so the fault was caught. Applied by hand to a clean copy of commit 60058ee, the check reported that link (`xbra_e4`) at a ratio of 1.79 at tt and 1.93 at ff_cold, its only violation, while DRC, LVS and extraction still passed.
