# Second model version missed between its fit levels

## Failure

The second version was first fitted at tt from two-tone runs at −23, −13, −8, −3, +1 and +4 dBm a tone out (`tclsh scripts/model_v2.tcl -runs build/runs/new_tt/spec/model tt` on commit 6ea530a). At those levels it followed the transistors within 0.70 dB on both sides. `make model-sweeps` on commit bc9df95 then ran the transistors at five more levels between them, and there the second version missed by +1.89 dB on the upper side at −1 dBm and by −2.35 dB on the lower side at +2.5 dBm.

## Cause

Above the specification's drive the transistors' IM3 bends sharply. The upper product falls from −62.7 dBc at −3 dBm to −66.0 dBc at −1 dBm, where the higher orders of the two branches nearly cancel it, and then rises by 13 dB to +1 dBm. With fit levels at −3, +1 and +4 dBm alone, the polynomial passed through the levels but not through the notch and the steep rise between them.

## Fix

The fit levels were moved to −23, −13, −3, −1, +2.5 and +4 dBm, which place two levels in the bend and keep the model bench's run at −3 dBm. Refitted on the same eleven transistor runs, the second version was within 0.84 dB of the transistors on both sides at every level (worked out in the fit, not run in Icarus). The levels were chosen after that sweep had shown the bend, so −18, −10.5, −8, −5.5 and +1 dBm are the checks that the fit does not see, and doc/model_sweeps.md gives the result of the refit on them.
