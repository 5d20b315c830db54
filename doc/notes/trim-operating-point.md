# Operating point of the trim decks at ss_cold

## Failure

With the trim drivers' Miller capacitors (the second trim commit), the trim bench at ss_cold on the schematic stopped with "Transient op failed, timestep too small". The operating point of code 8 failed after gmin and source stepping. The other 15 codes solved.

## Cause

Each trim base net is held by its own shunt regulator, and like the VB regulator (doc/notes/vb-loop-operating-point.md) they are hard to solve from zero at −40 °C. Code 8 is the only code in which the largest group's VCC-side net is on and its COL-side net off.

## Fix

benches/trim_codes.sp, and the two-tone deck that benches/trim_im3.tcl writes, start every base net at its level with `.nodeset`: VB (0.834 VCC) for a net that is on and 0.87 VB for one that is off. All 16 codes then solved at ss_cold on the schematic, with the same S21 as before to within 0.001 dB at the codes that had solved.
