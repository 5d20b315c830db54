# Room for the regulator and the channel drops

## Failure

A 60 µm gap in the device row for the VB shunt regulator gave two errors of M3.b (Metal3 space at least 0.21 µm) in the channel at x 344.3 µm (`signoff run signoff/alotone_core.toml`, before commit a120e83).

## Cause

The gap moved every pin of bias A and bias B 60 µm to the right, and one device pin's Metal3 riser to the VSS trunk came to lie 0.16 µm from the drop of RC_B from branch B to its trunk.

## Fix

The gap is 62 µm. A Metal3 space check of the built GDS found no error for gaps of 61 to 64 µm. If you place the regulator's pins, check the channel drops again in the same way, because every pin in the row rises to a trunk on Metal3.
