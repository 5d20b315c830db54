# Guard ring ties and ptap bars

## Failure

The first ties of the resistor guard rings and the first ptap ring of branch B gave 54 errors of M1.b (Metal1 space or notch at least 0.18 µm) at every ballast of branch A and 5 errors of Cnt.b (contact space at least 0.18 µm) at rr (`signoff run signoff/alotone_core.toml`, before commit a120e83).

## Cause

The Metal1 pad that carries the Via1 cuts onto each ballast's grounded foot was 3.0 µm wide, narrower than the ring's 3.52 µm, so it left a 0.1 µm notch against the ring's inner edge on each side. The bottom ptap bar of branch B ran across the top of rr's guard ring, and the contacts of both stood too close.

## Fix

The pad spans the whole ring (x 4.24 to 7.76 µm from the unit), as do the pads at RB and rr. Branch B's bottom bar stops 2 µm either side of rr and joins its guard ring on Metal1 only.
