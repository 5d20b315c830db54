# Bias loop margin on the extracted core

## Failure

On the schematic both bias loops held at least 46.9° (A) and 50.5° (B). The first extraction of the drawn core, with RB at 1.25 Ω, gave loop A 44.4° at ff_cold and loop B 44.6° at ss_cold, against at least 45° (the clean run of `signoff run signoff/alotone.toml --only faults` on commit 4970bfa).

## Cause

In the capacitor row the MIM of bias A's reference-base filter (BR_A) sat beside bias B's compensation MIM (CZ_B), and in the channel the Metal4 trunks of CZ_A, CZ_B, BR_A, BR_B, RC_A and RC_B ran side by side at a 1.4 µm pitch. The extraction put 16 to 19 fF between BR_A and CZ_B, CZ_A and CZ_B, and BR_A and BR_B. Removing only that coupling from a scratch copy of the extracted run gave loop A 47.5°, and removing the wiring capacitance of bias B's reference base gave loop B 50.3°. Raising RB to 5.07 Ω (doc/notes/branch-b-degeneration.md) lifted loop B to at least 47.6° but left loop A at 44.3° at ff_cold.

## Attempts

| Change | Loop A, least | Loop B, least |
|---|---|---|
| Rz of bias A at 3.0 µm instead of 3.8 µm | 42.8° (ff_cold) | 47.6° |
| Rz at 4.6, 5.5 and 6.5 µm | 40.5°, 35.4°, 30.5° | 47.6° |
| Bias A's reference filter at 0.8 GHz (xcf 11.2 µm) | 45.7° (ff_cold) | 47.6° |
| Bias A's reference filter at 0.9 GHz (xcf 10.6 µm) | 46.7° (ff_cold) | 47.6° |

Each row is `signoff sim signoff/alotone.toml bias_loop bias_z compress --corner tt,ss_cold,ss_hot,ff_cold` in a scratch copy of commit ee6e524 with the cell and the layout script edited alike. At 0.9 GHz the compress bench stopped at ff_cold with a time step too small at the enable inverter, and the reference bases would see 41 % of the RF, so that filter was not taken.

## Fix

Bias A's reference filter is at 0.8 GHz (37 % of the RF at the reference bases). In the layout the channel trunks are in two groups, bias A's loop nets and bias B's, with the VCC trunk between them, and bias A's capacitors are placed apart from bias B's with a 10 µm gap. The extracted core then gave loop A 50.4 to 52.9° and loop B 53.4 to 57.0° over the four corners (`signoff sim signoff/alotone.toml bias_loop --corner tt,ss_cold,ss_hot,ff_cold` on commit 3d47f76). The bias-line rows of bias A, judged on the cell's schematic, stay met at every corner.
