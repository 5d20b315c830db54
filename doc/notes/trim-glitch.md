# Gain dip during a code change

## Failure

In the trim_settle bench on the schematic at tt (`signoff sim signoff/alotone.toml trim_settle --corner tt --samples 0 --schematic -j 1`), the 2.0 GHz output amplitude falls well below both of its levels while the code changes from 7 to 8 and back. The change itself is 0.49 dB and settles within 66 ns, against 200 ns.

| Trim cells | settle_ns | glitch_below_db | glitch_above_db |
|---|---|---|---|
| first trim commit | 59.96 | 2.45 | 0.17 |
| with the drivers' Miller capacitors | 65.59 | 2.27 | 0.59 |
| VCC-side switches fed through 10 kΩ instead of 60 kΩ | 41.18 | 1.57 | 0.22 |

## Cause

With the drivers' Miller capacitors, the dip lies from about 31 to 56 ns after the edge. The nets that turn on arrive 19 to 24 ns after the edge, and those that turn off leave after 36 ns (COL side) and 59 ns (VCC side) at tt, as doc/notes/gain-trim-drivers.md gives them from the schematic. From 7 to 8, the group of 8 leaves COL after 36 ns, while the VCC-side units of the groups of 1, 2 and 4 still conduct until 59 ns. COL then receives 20 of 35 units' current, against 20 of 28 at code 8, which is 1.9 dB below the lower level. The way back from 8 to 7 is the mirror image. The VCC-side nets must therefore leave as early as the COL-side nets do.

## Status

Open. The faster VCC-side switches took the dip to 1.57 dB, still over the row. The row `trim_glitch` (at most 0.7 dB, one largest allowed step) stands in signoff/pending. A change that broke before it made would show above the span, and that stays at 0.22 dB.
