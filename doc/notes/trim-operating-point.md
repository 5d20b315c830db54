# Operating point of the trim deck

## Failure

With the trim drivers' Miller capacitors, the trim bench at ss_cold on the schematic stopped with "Transient op failed, timestep too small" at code 8, after gmin and source stepping. Starting every trim base net at its level with `.nodeset` (VB when on, 0.87 VB when off) cured that, but after the VCC-side switches were fed through 10 kΩ the same nodesets made code 0 fail at tt. Without them, codes 0, 2, 4, 6 and 8 failed at tt.

## Cause

Each trim base net is held by its own shunt regulator, and like the VB regulator (doc/notes/vb-loop-operating-point.md) the eight of them are hard to solve from zero. The failures came and went with small changes to the drivers, and only with ngspice's KLU solver, which the bench harness selects for the transient benches.

## Fix

benches/trim_codes.sp holds no transient, so it sets `.options sparse` and keeps only the VB nodeset of the other AC benches. Every code then solved at every corner on the schematic, with S21 equal to the KLU runs to within 0.001 dB where those had solved (`signoff sim signoff/alotone.toml trim --corner CORNER --samples 0 --schematic -j 1`). The two-tone deck of `trim_im3` keeps KLU, and ran at code 4 at ss_cold without nodesets.
