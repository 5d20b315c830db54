# Trim driver pair in saturation

## Failure

The first trim driver compared each base net with VB on an emitter-coupled pair whose bases sat at the full net level, and its shunt device returned to FOOT. At tt on the schematic, code 0, the on levels of the 1, 2, 4 and 8-unit groups sat 27.9, 14.0, 7.5 and 3.3 mV below VB, and a unit of the 8-unit group carried 0.569 mA against 0.614 mA in a fixed unit (operating point of the whole amplifier in a scratch deck, cells of this note's fix less the SHUNT node).

## Cause

The shunt device's base (DRIVE) sits one Vbe above FOOT, about 0.85 V, while the pair's tail sits one Vbe below the net, about 0.75 V. The reference-side device qb, whose collector is DRIVE, therefore had 0.1 V of Vce with 0.65 V of forward base-collector bias. It was saturated, so the pair's balance no longer set the net.

## Fix

Every shunt device returns to a shared node SHUNT, which one rppd (4 × 7.5 µm, about 0.5 kΩ) ties to FOOT. The summed shunt currents hold it near 0.4 V, so DRIVE sits near 1.2 V and qb keeps 0.29 to 0.60 V of Vce over the four corners. The sum hardly moves with the code, because every bit always has one net on and one off. The pair's tail resistor returns to SHUNT as well, so the tail and load currents both follow the net less SHUNT less one Vbe. A tap of the net and of VB, as in the VB regulator, would also have given the headroom, but a 1 % error of either ratio moves the on level by about 15 mV, where the on level must follow VB within a few millivolts.
