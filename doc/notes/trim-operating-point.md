# Operating point of the trim deck

## Failure

With the trim drivers' Miller capacitors, the trim bench at ss_cold on the schematic stopped with "Transient op failed, timestep too small" at code 8, after gmin and source stepping. Starting every trim base net at its level with `.nodeset` (VB when on, 0.87 VB when off) cured that, but after the VCC-side switches were fed through 10 kΩ the same nodesets made code 0 fail at tt. Without them, codes 0, 2, 4, 6 and 8 failed at tt, although the sparam bench, which ties the TRIM pins to ground, solved code 0 there.

## Cause

Each trim base net is held by its own shunt regulator, and like the VB regulator (doc/notes/vb-loop-operating-point.md) the eight of them are hard to solve from zero. The failures came and went with small changes to the drivers and to the bench around them, and only with ngspice's KLU solver, which the bench harness selects.

## Attempts

| Change to benches/trim_codes.sp | Result |
|---|---|
| nodesets on the trim base nets | every code at every corner with the Miller-capacitor drivers, code 0 failed at tt after the switch change |
| `.options gminsteps=100 srcsteps=100` | every code failed at tt |
| `.options sparse` | every code at every corner on the schematic, but 11 minutes of CPU at tt on the extracted core |
| TRIM pins driven straight from their sources instead of through 1 kΩ | every code at every corner on the schematic, with KLU |

## Fix

The trim deck drives the TRIM pins straight from four voltage sources and keeps only the VB nodeset of the other AC benches. S21 agrees with the sparse runs to within 0.001 dB (`signoff sim signoff/alotone.toml trim --corner CORNER --samples 0 --schematic -j 1`). Because the cause was not found, an operating point that fails still fails the bench, which refuses any ngspice error.
