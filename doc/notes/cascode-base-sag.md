# Cascode base sag at the 1 dB point

The cascode base VB is set by an rppd divider from VCC with a foot switch from EN, and the row `cascode_base_sag` holds its fall from small signal to the 1 dB point to at most 30 mV at every corner. Every figure below is from the compress bench on the schematic with estimated wire loads.

## Failure

The row had been run at ss_hot alone, on the reasoning that the cascode's base current is greatest where beta is lowest. With the 0.22 kΩ divider (0.27 kΩ over 1.22 kΩ, foot switch of one unit) it gave 28.0 mV at ss_hot, but 47.1 mV at tt and 41.9 mV at ff_cold (`signoff sim signoff/alotone.toml compress --corner CORNER` on commit c3e599e).

## Cause

Near the 1 dB point the collector swings down to about 0.85 V while VB sits near 1.45 V, so the cascode's base-collector junctions are forward biased at each trough and draw current from VB. The sag is therefore greatest where the swing is greatest (tt and ff_cold), not where beta is lowest. The 20 cascode units run at about 0.8 mA each at rest and average about 1.5 mA at the 1 dB point at tt, two thirds of ikf.

More cascode units make it worse, which places the fault in the junction area and not in the beta at high current. In scratch copies of the compress run folder at tt (ngspice on the run's own deck, divider unchanged), 30 units gave 56.6 mV and 40 units 63.8 mV.

## Attempts

Each attempt was first run at tt, where the sag is largest. The attempts that missed there were not run at the other corners. Attempts 1 to 3 are scratch runs on copies of the tt run folder of commit c3e599e with the divider edited.

| Attempt | Change | Sag at tt | Result |
|---|---|---|---|
| 1 | both divider resistors at 8 µm width (0.11 kΩ Thevenin), foot base resistor 90 µm | 35.4 mV | missed |
| 2 | both divider resistors at 12 µm width (73 Ω Thevenin), foot base resistor 60 µm | 30.1 mV | missed |
| 2a | as 2, with the upper resistor 4.0 µm long to bring VB back to 1.495 V | 29.2 mV | met by 0.8 mV |
| 2b | as 2, with 16 cascode units | 26.7 mV | met, OP1dB 0.4 dB lower |
| 3 | both divider resistors at 16 µm width (55 Ω Thevenin), foot base resistor 45 µm, foot switch of one unit | 27.0 mV | met by 3 mV |
| 4 | as 3, foot switch of four units, foot base resistor 60 µm | 18.6 mV | kept |

The sag falls much more slowly than the divider's Thevenin resistance, because a stiffer VB keeps the junctions further forward and draws more current. In attempt 3 the single foot unit carried about 4.5 mA, twice ikf. Sharing that current over four units took a further 8 mV off the sag at tt.

## Fix

The divider is 68 Ω over 305 Ω (rppd 16 × 3.86 µm over 16 × 18.56 µm, 55 Ω Thevenin) with a foot switch of four units driven through 0.5 × 60 µm of rppd. The row now runs at every corner (`signoff sim signoff/alotone.toml compress --corner CORNER`, commit 5421f04).

| Corner | Sag | OP1dB | Peak Vce of input devices | Peak Vcb of cascode |
|---|---|---|---|---|
| tt | 18.6 mV | +11.96 dBm | 0.79 V | 1.37 V |
| ss_cold | 4.9 mV | +10.20 dBm | 0.65 V | 1.11 V |
| ss_hot | 12.1 mV | +10.44 dBm | 0.73 V | 1.06 V |
| ff_cold | 14.7 mV | +13.00 dBm | 0.83 V | 1.68 V |

The divider now draws about 4.5 mA, and quiescent power at tt rises from 32.8 mW to 38.8 mW (quiescent bench at tt, commit 5421f04), against the specification's 45 mW.

## Later

The divider broke the kit's current-density limits in the drawn core and cost 8.1 mW, so VB is now held by an npn13G2 shunt regulator of about 1.3 mA (doc/notes/vb-shunt-regulator.md), and the cascode has 28 units for the kit's ICMAX. On the extracted core the sag is 8.1 mV at tt, 3.1 mV at ss_cold, 8.5 mV at ss_hot and 7.6 mV at ff_cold (`signoff run signoff/alotone.toml` in `make check` on a clean clone of commit fcc598f).
