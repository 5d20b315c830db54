# Trim driver loop margin

## Failure

The first trim_loop bench gave 43.7° of phase margin at 205 MHz for the on-state loop of the 8-unit group's COL-side net at tt, code 0, on the schematic, under the 45° of `trim_loop_phase_margin`. The off-state loop had 98°.

## Cause

As in the VB regulator, DRIVE and the shunt device's input capacitance form a second pole near the crossover of the net's decoupling. The on-state loop has the higher DC gain (29.6 dB against 22.0 dB), so it crosses over higher.

## Fix

A 10 × 10 µm cap_cmim (about 0.16 pF) from DRIVE to the net in every driver splits the poles. In a scratch run of the same bench, 8, 10 and 12 µm squares gave 67.1°, 74.3° and 80.9° at tt. The 10 µm square was kept, which gives 72.7° to 80.9° over the four corners on the schematic.
