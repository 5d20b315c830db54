# Bias line A at the crossing of fast transistors with slow passives

## Failure

At the crossing hbt_fast_passives_slow (tt, HBT bcs, resistors and capacitors wcs, 27 °C, 1.8 V) bias line A reads 39.1 Ω at 20 MHz against at most 30 Ω (doc/crossings.md, `make crossings` on commit eddf551). Every configured corner meets the row, at most 28.6 Ω (ss_cold). IM3 at the crossing is −54.8 dBc, so linearity holds there.

## Cause

Fast transistors draw less base current, so bias A's helper runs at 22.8 µA instead of 34.4 µA at tt and its output resistance rises by half. Slow passives lengthen the loop's time constants and lower its gain at 20 MHz from 22.6 to 20.3. The loop's gain at 20 MHz and its phase margin are both set by Cc and Rz at the reference node, so one cannot be raised without the other falling.

## Attempts

The bias_z runs are `signoff sim build/crossings/alotone.crossings.toml bias_z` on the bias cells' schematics, and the margins are `signoff sim ... bias_loop --schematic`, each in a scratch copy of commit 62ad704 with bias_a edited. The margins on the schematic run 0.5 to 2.4° below those of the extracted core in this design.

| Attempt | Bias line A at the crossing | Least loop A margin (schematic) |
|---|---|---|
| As built | 39.1 Ω | 48.5° (ff_cold) |
| 1. Helper pull-down xrpd at 110 µm and 90 µm instead of 140 µm | 32.0 Ω at 90 µm | not run; the ss_hot helper current rose from 83 µA to 89 µA, above the 85 µA helper limit |
| 2. Ballast to the RF base xrb at 0.8 µm instead of 1.6 µm | 37.7 Ω | 47.2° (ss_hot) |
| 3a. Cc of two MIMs instead of three | 29.8 Ω | 39.9° (ff_cold) |
| 3b. Cc of two MIMs, Rz at 3.0, 4.8 and 5.7 µm | 29.8 Ω | 37.0°, 40.6° and 36.9° |
| 3c. Cc of 2.5 MIMs (third MIM at 20 µm), Rz at 4.5 µm | 34.6 Ω | 44.3° (ss_hot) |

Attempt 1 was run by the crossings work on commit 55e814d. Every change that meets 30 Ω at the crossing leaves the loop below its 45° row at the configured corners.

## Result

The row stays missed at this crossing and the crossing is not made a corner. It stands in `signoff/pending` as `crossing_bias_a_baseband`. A mend needs a helper bias that rises as beta rises, so that the helper's output resistance stops tracking the base current, with the loop compensation kept as it is.
