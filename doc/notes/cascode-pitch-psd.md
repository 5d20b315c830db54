# Cascode pitch and the npn13G2 pSD ring

## Failure

With 28 cascode units at a 7.0 µm pitch, DRC reported 27 errors of pSD.b (pSD space at least 0.31 µm) between neighbouring units of the cascode row (`signoff run signoff/alotone_core.toml`, before commit a120e83).

## Cause

The kit's npn13G2 cell carries its own pSD ring, 6.7 µm wide. At a 7.0 µm pitch the rings of two units stand 0.30 µm apart.

## Fix

The cascode pitch is 7.2 µm, which leaves 0.50 µm. The row then runs from x 70 to 264 µm, and five units lie beyond the last collector lane of branch A. The emitter bus was sized for them (7.1 mA on Metal3 to Metal5, 2.5 µm each).
