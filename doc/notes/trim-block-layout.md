# Trim block layout

The base drivers of `cells/trim_bias.sp` are drawn by `layout/trim_bias.tcl` as one block, 530.8 µm wide and 221.6 µm high (117,625 µm²). The core script sources the file after its drawing helpers and calls `trim_block X0 Y0`, which draws the block with its lower-left corner at (X0, Y0) and returns the nets that leave at the bottom edge. In the core the block is meant to sit at about X0 = 60 µm and Y0 = 268 µm, above everything that the core draws now.

## Floorplan

The block is built from the bottom up. Heights are offsets from Y0 and widths offsets from X0, in µm.

| Band | y | What it contains |
|---|---|---|
| VSS strip | 0 to 6 | TopMetal2, x 0 to 438.8 |
| Decoupling | 6.9 to 54.5 | the 30 plates of 22 × 22 µm in two rows on a pitch of 24.4 µm, x 49.6 to 438.8 |
| Channel A | 59.0 to 85.4 | Metal4 trunks of the plates and of row 1 |
| Row 1 | 86.4 to 120.4 | xrsh, bit 3 (inverter, VBM8 driver with its feed and Nx = 8 shunt, VBD8 driver likewise) |
| Row 2 | 119.6 to 153.6 | bit 1, then bit 0's inverter and its VBM1 driver |
| Channel B | 154.6 to 186.6 | Metal4 trunks of rows 2 and 3 |
| Row 3 | 187.6 to 221.6 | bit 2, then bit 0's VBD1 driver |

A corridor at the left (x 0 to 48.6) holds one vertical Metal5 riser for each net that crosses from one channel to the other or leaves at the bottom edge. Every trunk of such a net runs left to its riser and joins it through Via4. The TRIM trunks run on to the left edge.

Each driver is drawn in the order rsw, csw, qsw, rr2, rr1, qb, qa, rt, rl and cm, followed by its feed resistor and its shunt device. Every long rppd is drawn with `resrow` as equal straight segments of at most 26.2 µm in series, and the 25 µm switch capacitor sets the row height. Rows 1 and 3 drop their pins downwards to the channel below them and row 2 drops its pins upwards, as the core's device row does. The plates of each group are joined on TopMetal1 and brought up to one Metal3 pin above the plates. Their bottom plates are joined on Metal5 and stacked onto the VSS strip.

Rows 2 and 3 share channel B, so a drop from below and a drop from above can meet at the same x. To avoid that, both rows are drawn in step: each slot (inverter, driver, feed and shunt) starts at the same x in both rows, and a feed or shunt slot is as wide as the larger group's. A pin of VB, VCC, FOOT, SHUNT, VSS or TRIMB0, whose tracks lie in the middle of the channel, therefore faces a pin of the same net or nothing in the other row. The nets of row 2 alone take the tracks below that band and those of row 3 alone the tracks above it. Channel A is banded the same way, with the plates' nets of groups 1 to 4 at the bottom. The channels are routed by `channel`, the router that `layout/alotone_core.tcl` defines among its helpers and uses for its own device row. It takes the channel's nets in bands, lets a net of the shared list take a free stretch of a 0.5 µm track in its band, runs trunks left to a riser or to the block's edge, and checks every pair of drops and pads before it draws, stopping the script if two nets would touch. The core's channel is one band, and its GDS from `make layout` is identical to the one its inline router drew before (KLayout's LayoutDiff and a flat XOR of every layer found no difference).

The switch base resistor is a parameter. `trim_block X0 Y0 {COL 116 VCC 80}` draws the VCC-side drivers with an 80 µm rsw, and the rsw of every driver then takes the width of the longer one, so rows 2 and 3 stay in step. That variant has the same size and passed DRC, and LVS against the present schematic reported only the four VCC-side xrsw at L = 80 µm against 116 µm.

Every device row is ringed with ptap (rows 1 and 2 share one ring with a middle bar). Every resistor's guard ring is tied to its row's bottom bar on Metal1, and each ring has a VSS pin that drops to its channel's VSS trunk.

## Pins

The stubs end exactly at Y0. Each stub keeps at least 2.2 µm of free Metal5 on either side, and nothing of the block lies on Metal4 or Metal5 below Y0. The x offsets are the centres of the stubs.

| Net | x offset (µm) | Width (µm) | Layer |
|---|---|---|---|
| VCC | 5.5 | 3.0 | Metal5 |
| FOOT | 10.2 | 2.0 | Metal5 |
| VB | 13.9 | 1.0 | Metal5 |
| VBM1 | 17.1 | 1.0 | Metal5 |
| VBD1 | 20.3 | 1.0 | Metal5 |
| VBM2 | 23.5 | 1.0 | Metal5 |
| VBD2 | 26.7 | 1.0 | Metal5 |
| VBM4 | 29.9 | 1.0 | Metal5 |
| VBD4 | 33.1 | 1.0 | Metal5 |
| VBM8 | 36.3 | 1.0 | Metal5 |
| VBD8 | 39.5 | 1.0 | Metal5 |
| VSS | 0 to 438.8 (strip) | 6.0 high | TopMetal2 |

With X0 = 60 µm the VSS strip ends at x = 498.8 µm, so it covers the core's VSS spine at x 277.5 to 281.5 µm. The returned dictionary gives each net as `{x width layer}` in the core's coordinates, where x is the stub's centre. For VSS it gives the strip's centre and its length.

TRIM0 to TRIM3 are labelled with `label NAME c m4` on the left end (x 0 to 1 µm) of their 0.5 µm Metal4 trunks:

| Net | y offset of the trunk (µm) |
|---|---|
| TRIM0 | 159.05 |
| TRIM1 | 160.45 |
| TRIM2 | 182.15 |
| TRIM3 | 80.95 |

The block calls no `port makeall`. The core's own call makes the TRIM labels ports.

## Supply and foot paths

FOOT carries about 0.75 mA and VCC about 0.9 mA, and both are sized for 2 mA (Metal2 to Metal5 at 2 mA/µm, 0.4 mA a Via1 to Via4 cut). Their trunks in both channels are 2 µm wide, and their risers 2 µm (FOOT) and 3 µm (VCC) wide. Each join of a riser and a trunk is a Via4 array of about 1.9 × 1.9 µm (FOOT) or 2.9 × 1.9 µm (VCC). The whole shunt current leaves through xrsh (rppd, w = 4 µm, l = 7.5 µm). Each of its heads has 9 Via1 cuts and at least 1.4 µm of Metal2, and each pin drops on a 2 µm Metal3 strip from a Via2 array of about 1.9 × 1.3 µm to a Via3 array of about 2.0 × 1.9 µm on its trunk. SHUNT, which gathers that current before xrsh, has 1 µm trunks and riser. Every other VCC and FOOT pin carries a single device's current on the 0.5 µm drop that the core uses. The project's current-density check has not been run on the block.

## Building and checking the block alone

You can check the block without the core. A scratch top sources the helper part of `layout/alotone_core.tcl` (the lines before `# floorplan coordinates`, with the cell loaded as `trim_bias`), sources `layout/trim_bias.tcl`, calls `trim_block 60.0 268.0`, labels the returned stubs on Metal5 and the VSS strip on TopMetal2, calls `port makeall` and writes `trim_bias.gds`. `make build/layout/npn_helpers.gds` must have written the Nx = 2 and Nx = 8 cells first. After `layout/extblock.py` has added EXTBlock to the GDS, a configuration of kind analog whose library holds the one cell `trim_bias` (schematic `cells/{cell}.sp`) checks it (here kept in /tmp/tb, outside the project):

```
signoff run /tmp/tb/trim_block.toml --only drc,lvs
```

| Check | Result |
|---|---|
| DRC (kit KLayout deck) | 0 errors |
| LVS (Magic and netgen, against `trim_bias`) | match |

The script takes about 1 s in Magic, DRC 10 s and LVS 6 s. The block has not yet been drawn inside the core, so the core's own sign-off has not been run with it.

## Failures met

The first LVS run failed. The csw bottom plates and the npn substrate terminals formed a net `untied_substrate` apart from the VSS port. The VSS riser was 1 µm wide, and its foot stack onto the TopMetal2 strip was as narrow, which is too small to hold a TopVia2 cut, so the riser never reached the strip. Its foot is now 3.5 µm wide, and LVS matched on the next run. DRC passed on its first run.
