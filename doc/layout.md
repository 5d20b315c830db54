# Alotone core layout

The core `alotone_core` is drawn as one top cell by the Magic script `layout/alotone_core.tcl`. It holds both common-emitter branches, both bias cells, the cascode with its base divider and enable, and the trap capacitor CT. The external networks stay schematic. The core measures 588.9 × 221.5 µm (130,442 µm²).

![Core layout](layout.png)

## Building and checking

You build the GDS with `make layout`, which writes `build/layout/alotone_core.gds` in three steps:

1. `layout/npn_helpers.py` draws the Nx = 4 and Nx = 3 helper transistors with the kit's KLayout PCell (`npn13G2` in library SG13_dev).
2. Magic runs the script with the kit's rc file. It reads the fixed npn13G2 cell from `sg13g2_pr.gds` and the helper cells read-only, and it draws rsil, rppd and cap_cmim with Magic's generators.
3. `layout/extblock.py` adds EXTBlock (111/0) over the body and heads of every rppd, grown by 0.18 µm, because Magic writes rppd without it and would not see the device when the GDS is read back.

`signoff run signoff/alotone_core.toml` then checks the drawn core. `make layout-png` redraws the picture above with `scripts/layout_png.py`.

The figures below are from `signoff run signoff/alotone_core.toml` on commit 1870504 (SIGNOFF PASS).

| Check | Result |
|---|---|
| DRC (kit KLayout deck) | 0 errors |
| LVS (Magic and netgen) | match |
| S21 at 2.0 GHz on the extraction, tt / ss_cold / ss_hot / ff_cold | 18.53 / 17.53 / 16.83 / 19.91 dB (at least 12 dB) |
| Extracted wiring capacitance | 1.40 pF |
| Planted layout fault (one branch A emitter link left out) | caught by LVS |

## Floorplan

The rows are described from the bottom edge upwards.

| Region | Contents |
|---|---|
| Device row (y 6 to 30 µm) | Cascode bias (rt, rbot, qft, rft, qinv, rinv, rpu), then bias A and bias B, apart from their reference pairs. Every terminal rises on Metal3 |
| Channel (y 33 to 67 µm) | One Metal4 trunk a net, 25 trunks at a 1.4 µm pitch. Every pin drops to its trunk on Metal3. Bias A's loop nets and bias B's lie in two groups with the VCC trunk between them, because coupling between them cost bias A's loop 3° of margin (doc/notes/bias-loop-extracted.md) |
| Capacitor row (y 80 to 111 µm) | CT (two MIMs) beside IN, CinA under branch A, CinB under branch B, then the bias capacitors, bias A's and bias B's 10 µm apart. The IN top plates are joined on TopMetal1 |
| Branch A (x 68 to 228 µm) | Two rows of 13 units. Each unit is an npn13G2 with its rsil ballast to the right, both vertical. Bias A's reference pair fills the centre column of both rows, with the same ballast in the same orientation, so its centroid is the array's centre |
| Ground point (x 232 to 282 µm) | RB and the TopMetal2 region where branch A's ground plate, RB's return and every other ground meet. The VSS port is labelled here |
| Branch B (x 286 to 414 µm) | One row of 16 units. Bias B's reference pair takes the two centre places, and its shared ballast rr sits beneath them in the orientation of RB |
| Cascode (above branch A) | 20 units, collectors on a Metal1 to Metal3 bus, emitters dropping to branch A's collector bus between every pair of units |
| Decoupling CD | 14 MIMs in 7 × 2 above the cascode, top plates on VB |
| Phase trim CB | 8 MIMs in 4 × 2 above branch B, top plates on branch B's emitter net |

The net EB (14 emitters, RB's top and the CB plates) runs on an 8 µm TopMetal1 strip over branch B. Every emitter reaches it through a stack of 42 cuts a level. RB's bottom terminal stacks straight onto the TopMetal2 ground point. Branch A's ballast feet join a Metal4 to TopMetal2 bus under each row, and both buses lie under one 20 µm TopMetal2 plate that ends at the ground point.

| Port | Layer | Place |
|---|---|---|
| IN | TopMetal1 | joined input plates, over CinA |
| COL | Metal3 | cascode collector bus |
| VSS | TopMetal2 | ground point |
| TRAP, VCC, EN, IREFA, IREFB | Metal4 | left end of their channel trunks |

The branch A emitters that the benches probe (`xcore.xbra.e1` to `xcore.xbra.e24`) are labelled `xbra_e1` to `xbra_e24` in the top cell, row by row from the lower left. Without the labels, the 24 matched emitter nets cannot be told apart and the extraction names them after the device.

## Emitter path resistance

The extraction is capacitance only, so no simulated row sees the metal in the emitter paths. The squares and cuts below are counted from the drawn geometry with the kit's typical sheet resistances in `libs.tech/parasitics/itf/sg13g2_typ.itf`: Metal2 to Metal5 0.088 Ω/sq, TopMetal1 0.018 Ω/sq, TopMetal2 0.011 Ω/sq, 9 Ω for each Via1 to Via4 cut, 2.2 Ω for each TopVia1 and 1.1 Ω for each TopVia2. Magic's extraction file gives 0.103, 0.021 and 0.015 Ω/sq for its high corner. Where current enters along a strip, one third of its squares is counted, which gives the mean voltage drop.

Branch B's emitter net and RB's return, in series with RB:

| Path | Layer | Size (µm) | Squares or cuts | Resistance (Ω) |
|---|---|---|---|---|
| Emitter stacks, 14 in parallel | Via2 to Via4, TopVia1 | 5.6 × 1.2 | 42 a level, 6 TopVia1 | 0.072 |
| EB strip, RB to the first unit | TopMetal1 | 22.5 × 8 | 2.8 sq | 0.051 |
| EB strip along the units | TopMetal1 | 120 × 8 | 15 sq, 5 counted | 0.090 |
| RB top terminal stack | Via2 to Via4, TopVia1 | 6.5 × 5.1 | 154 a level, 48 TopVia1 | 0.221 |
| RB bottom stack to the ground point | Via2 to Via4, TopVia1, TopVia2 | 6.5 × 6.5 | 196 a level, 59 TopVia1, 7 TopVia2 | 0.332 |
| Total in series with RB | | | | 0.77 |

The cuts of both RB stacks are counted in the GDS written by `make layout`. The drawn RB is 4.30 Ω, so branch B's emitter sees 5.07 Ω with its wiring, the value chosen in doc/notes/branch-b-degeneration.md.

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

## Current density

The wires and vias of the high-current nets are checked against the kit's DC limits (SG13G2 Process Specification, Section 2.15, 11 years at 105 °C) by the bench `density` (`layout/density.tcl`), whose row `current_density` must report no violation at every corner. The bench simulates the compress sweep on the extracted core, takes the DC currents at the output 1 dB point (`icol_ma`, `ia_ma`, `ib_ma` and `icore_ma` of `compress.table`), and runs `layout/density.py` on `build/layout/alotone_core.gds`. You can run the geometry alone on a currents file of `name = value` lines:

```
$PYTHON_EXE layout/density.py --gds build/layout/alotone_core.gds --currents currents.txt
```

The check finds every net by its label (`COL`, `E`, `VSS`, `VCC`, `VB`, `xbrb_eb` and `xbra_e1` to `xbra_e24`) and every device from the instances in the GDS. A cascode unit is an npn13G2 with its emitter on E and its collector on COL, a branch A unit has its collector on E and its emitter on an `xbra_e` net, and a branch B unit has its collector on E and its emitter on `xbrb_eb`. Each net's metal is cut into horizontal bands, meshed, and solved for the currents that enter at the device terminals and the port labels, with the sheet and via resistances given above (Metal1 0.110 Ω/sq). The current through each wire is judged at its chord across the current, and each via cluster's current is divided by its cuts. Current is shared equally among the units of a branch and of the cascode.

VCC and the VB source path (VB, and the foot net one resistor below it) carry the core's supply current `icore_ma` from their feed to each load in turn, unless the resistor's body at 2 V allows less, so every piece of them is judged at that current. The beta helpers' collectors on VCC carry only base currents and are not judged. The contacts of every resistor head on a judged net are checked at 0.3 mA a contact.

The figures below are from `signoff sim signoff/alotone.toml density --corner tt` on commit 9b01e54. The other corners were not run. The layout breaks the limits in 70 places, as found in the design review (R20 and R21).

| Net | Current at tt (mA) | Narrowest carrying metal | Worst cut cluster | Worst ratio |
|---|---|---|---|---|
| COL | 29.19 | Metal3 2.0 µm (12.9 mA) | Via2, 1332 cuts | 3.23 |
| E | 29.51 | Metal3 0.5 µm strap between the rows (12.1 mA) | Via2, 4 cuts (12.1 mA) | 12.09 |
| xbrb_eb | 5.32 | TopMetal1 6.0 µm (2.1 mA) | Via1, 18 cuts (5.3 mA) | 0.74 |
| xbra_e1 to xbra_e24 | 1.01 each | Metal2 1.4 µm | Via1, 5 cuts | 0.50 |
| VSS | 34.38 | Metal4 0.5 µm trunk from the foot switch (4.9 mA) | Via3, 4 cuts (4.9 mA) | 4.88 |
| VCC | 4.88 | Metal4 0.5 µm trunk (4.9 mA) | Via2, 4 cuts (4.9 mA) | 4.88 |
| VB | 4.88 | Metal2 0.24 µm strap below rt (4.9 mA) | Via3, 4 cuts (4.9 mA) | 8.13 |
| VB foot | 4.88 | Metal2 0.24 µm strap below rbot (4.9 mA) | Via3, 4 cuts (4.9 mA) | 8.32 |
| Resistor contacts | | | | 0.81 |

The worst violations are the strap between branch A's rows, the 0.24 µm Metal2 straps and 0.5 µm trunks of the divider path, the Metal1 collector bar of the Nx = 4 foot switch (3.7 mA on 0.44 µm), the cascode drops and the COL bus. The check takes about 8 s for the geometry.

The planted fault `tests/cases/fault_layout_narrow_strap.patch` draws one branch A emitter link at 0.2 µm. With it applied, `make layout` and `signoff run signoff/alotone_core.toml` still pass DRC, LVS and extraction, and the check reports that link at a ratio of 1.81 for an `ia_ma` of 26 mA (one more violation than without it).
