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

## Why the dip stays

Even with both sides timed alike, a change that makes before it breaks has an interval in which both units of every switching pair conduct. From 7 to 8 that is 28 units on COL and 15 on VCC, 28 of 43, which is 0.8 dB below code 8. The dip therefore cannot fall under about 0.8 dB at this carry without giving up the order of the change, and a row that held it under one largest step (0.7 dB) would ask for a break. The VCC-side switch resistor was tried at 1 kΩ, 10 kΩ, 20 kΩ and 30 kΩ (`signoff sim signoff/alotone.toml trim_settle --corner tt --samples 0 --schematic -j 1` in scratch copies): the dip was 1.76, 1.57, 1.59 and 2.16 dB, and the rise above both levels 0.15, 0.22, 0.23 and 0.32 dB. 10 kΩ was kept. At ss_cold it gave a dip of 1.33 dB, a rise of 0.14 dB and 60 ns of settling.

## Status

The row `trim_break` holds the rise above both levels at one largest allowed step (0.7 dB), which a break would exceed (about 2.5 dB for 7 to 8 with only the fixed units and the arriving groups conducting). The dip is printed by the bench as `glitch_below_db` and stated in the datasheet, and no row holds it. It lasts about 20 ns.
