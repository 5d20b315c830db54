# VB riser beside the trap capacitor

## Failure

The first Metal5 riser of VB gave one error of M5.f (0.6 µm space to a Metal5 line wider than 5 µm over a run of more than 10 µm) at x 61.75 µm, y 95.6 µm (`signoff run signoff/alotone_core.toml`, before commit 3e52653).

## Cause

The riser ran at x 62.0 µm, 0.5 µm from the bottom plate of the 30 µm trap MIM, which is Metal5 and ends at x 61.5 µm.

## Fix

The riser runs at x 62.5 to 65.5 µm, 1.0 µm from the plate, and still overlaps the VB stack at the cascode base.
