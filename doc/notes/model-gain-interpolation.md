# Model gain low at 2.0 GHz

## Failure

The model fitted at tt on the extracted core read a small-signal gain of 18.16 dB at 2.0 GHz, where the transistors gave 18.63 dB in the same bench (`signoff sim signoff/alotone.toml model --corner tt` on commit 81363c9). The row `model_gain` only asks for 12 dB, so no row saw the 0.47 dB.

## Cause

The gain was fitted from the two-tone runs at 1.8 and 2.2 GHz alone and interpolated linearly in dB between them. The amplifier's S21 bulges in the middle of the band (18.33 dB at 1.8 GHz, 18.59 dB at 2.0 GHz and 18.00 dB at 2.2 GHz in the AC sweep at tt), so a straight line between the edges runs under it.

## Fix

The model bench now runs an AC sweep of 21 points from 1.8 to 2.2 GHz beside its two-tone runs, and the model holds the whole S21 table and interpolates between neighbouring points. The bench prints `gain_error_db` against the transistors' small-signal gain from the two-tone run at 2.0 GHz, and the row `model_gain_error` holds it to 0.1 dB. At tt on commit 80ce2d9 it printed 0.017 dB.

The locked comparison of OIP3 at 2.0 GHz moved from 0.32 to 0.74 dB at tt in the same runs. OIP3 is output-referred, and c3 is still interpolated linearly in its input-referred form between 1.8 and 2.2 GHz, so the higher, correct gain raises the model's OIP3 by about the gain's change (from +25.19 to +25.61 dBm against the transistors' +24.87 dBm). The earlier 0.32 dB rested partly on the low gain. Interpolating c3/|G|² instead would raise c3 at 2.0 GHz by 1.04 dB and bring the comparison to about 0.2 dB at tt (worked out from the coefficients of that run, not simulated). That changes the model's equations, and it was not done.
