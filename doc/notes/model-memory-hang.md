# Second model version hung in Icarus

## Failure

The first run of `scripts/model_v2.tcl` at tt (on the model of commit 80ce2d9) fitted the coefficients and ran the first version at every level, but the second version's first two-tone run in Icarus never ended. vvp used 15 CPU-minutes on a record that takes under a second, and the same happened in the test that runs the second version on a synthetic sweep.

## Cause

The memory term ends once the input has held for STEP_S. The process that ends it waited for the remainder `t_now + STEP_S − $realtime`. The two-tone driver changes the input every 48.828125 ps, which is not on the 1 fs grid of the model's timescale, so the remainder could round to a zero delay. The loop then spun at one simulation time, and time never advanced.

## Fix

The process now waits whole steps of STEP_S and checks after each step whether the input has held for STEP_S since its last change (model/alotone.sv, commit b71893c). The memory term therefore ends one to two STEP_S after the input stops changing. `tests/fit_v2.test` runs the second version over six levels in Icarus and compares both products with the fit's prediction.
