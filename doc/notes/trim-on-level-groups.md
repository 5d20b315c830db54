# On level of the trim groups

## Failure

With the shared SHUNT node and one Nx = 1 shunt device in every driver, the on levels at tt, code 0, were −4.8, −0.4, +3.4 and +7.3 mV from VB for the 1, 2, 4 and 8-unit groups (operating point of the whole amplifier in a scratch deck). A unit 1 mV above VB carries about 2.5 % more current than a fixed unit, so the 8-unit group carried 19 % more.

## Cause

The shunt device's Vbe sets DRIVE, and the load resistor's current, (net − DRIVE)/Rl, must equal half the tail current for the pair to balance. The shunt carries about 16 µA a unit of its group, so its Vbe differed by Vt·ln(12) between the 1 and the 8-unit group, and the load current with it. The error amplifier's own load (about 6 µA through Rl) is also a larger share of the small groups' feed.

## Fix

The shunt device of a k-unit group is one npn13G2 of Nx = k, so every shunt runs at the same current density, and each feed resistor is shortened to carry the error amplifier's load on top of 16 µA a unit (26.2, 30.3, 33 and 34.4 µm at widths of 0.5, 1, 2 and 4 µm). The load resistor was then set to 103 µm to centre the on levels over the corners. The figures are in doc/notes/gain-trim-drivers.md.
