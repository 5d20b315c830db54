# Joining the trim to the drawn core

The cascode rows, the VB decoupling and the paths to the trim driver block were drawn in `layout/alotone_core.tcl`, and the block itself in `layout/trim_bias.tcl` (doc/notes/trim-block-layout.md). Each failure below was met in `signoff run signoff/alotone_core.toml --only drc,lvs` after `make layout`, and fixed before the next run.

| Failure | Cause | Fix |
|---|---|---|
| DRC TM1.a (TopMetal1 narrower than 1.64 µm) at the VB jog | The stack from Metal4 to TopMetal1 at the VB riser's top stood out 0.2 µm above the riser, 1.5 µm wide | The riser runs 1.2 µm past the jog |
| DRC TM2.bR (5 µm between TopMetal2 lines over 2.5 µm wide) | The VCC jog under the block ran 4.5 µm from the block's 6 µm VSS strip | The VCC jog moved down to 5.5 µm below the strip |
| LVS: VB shorted to the block's VCC, and 8 rppd ends of the block on a net of their own | The block's VCC stub lies over the VB TopMetal1 riser at x 64 to 67 µm, and the VCC jog's stack from Metal5 to TopMetal2 landed on that riser | VB takes the lowest jog row, so that its riser ends 2 µm below the VCC jog |
| LVS: the VCC-side collectors and the block's VCC apart from the VCC port | The stacks from Metal4 and Metal5 to TopMetal2 were 1.8 and 1.5 µm high, too small for one TopVia2 cut, so Magic wrote none | Both stacks are 3.4 to 3.8 µm high |
| LVS: no match for the block's reference taps on VB | The VB jog's stack was 0.6 × 0.5 µm, too small for a TopVia1 cut | A 3 × 1.2 µm stack |
| LVS: xcasbias/xrf of 3 × 2.35 µm against 3 × 5.3 µm | The VB feed had shrunk to 0.63 mA in the cell and not in the script | The feed is drawn 5.3 µm long, 1.475 µm lower, with its heads and stacks moved to match |

After these, DRC gave 0 errors and LVS matched.
