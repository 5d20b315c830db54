# Model OIP3 optimistic below the specification's drive

## Failure

The model fitted at tt on the extracted core agrees with the transistors at the specification's drive (OIP3 +25.38 against +25.52 dBm at −3 dBm per output tone), but at lower drive it reads high. In `make model-sweeps` on the fit of `signoff run signoff/alotone.toml` on commit 3aea77f (doc/model_sweeps.md), the model's OIP3 was 2.7 dB above the transistors' at −8 dBm per output tone, 3.7 dB at −13 dBm and 4.4 dB at −23 dBm. From −3 to +4 dBm per output tone it stayed within 1.5 dB.

## Cause

The transistors' IM3 does not follow the 3:1 slope of a cubic. From −23 to −3 dBm per output tone it rises 31 dB where a cubic rises 40 dB, so the transistors' OIP3 climbs from +21.0 to +25.5 dBm. At the specification's drive the fifth and higher orders of the two branches oppose part of the residual third order, which is the large-signal side of the derivative superposition. The model carries one cubic coefficient, fitted from two-tone runs at that drive, so below it the model keeps the OIP3 of the fitting point while the transistors' falls.

## Fix

None in the model: a cubic fitted at a lower drive would miss the row `model_oip3` at the specification's drive by about 4 dB, and a fifth-order term is outside the model that the specification asks for. The datasheet states the range of drive over which the model's OIP3 is within 1.5 dB of the transistors', and where it is not. Below that range the transistors' IM3 is −61 dBc or lower, so the optimistic model matters only where IM3 is already far below the −40 dBc limit.
