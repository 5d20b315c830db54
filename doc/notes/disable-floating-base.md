# Disable bench under the planted bias B fault

## Failure

In `make check` on a clean clone of commit fc1cccb, the planted fault `tests/cases/fault_bias_b_to_branch_a.patch` was not caught: the model bench stopped at ff_cold because its disable run failed ("Transient op failed, timestep too small"), so `model_oip3_target` had no value there and signoff could not see it go from pass to fail. ngspice reported a singular matrix at branch B's emitter net of the off-state copy. The other three corners, and every corner of the unfaulted core, ran. The same fault had been caught on the core before the tape-out repairs.

## Cause

The fault wires bias B's ballast to branch A's base, so branch B's base keeps no DC path: it touches only CinB and the branch B junctions. With EN low nothing conducts, so at −40 °C the junction currents that could set that node are far below ngspice's tolerances and the operating point is singular. `signoff sim signoff/alotone.toml disable --corner ff_cold --samples 0 -j 1` on a clean copy with the patch applied reproduced it.

## Fix

The disable bench puts 1 TΩ from every node to ground (`.options rshunt=1e12`). With it the same faulted copy ran at ff_cold (34.09 µA, −57.59 dB), and the unfaulted core gave 34.09 µA and −57.632 dB at ff_cold, against 34.089 µA and −57.631 dB without it in the sign-off run of commit fc1cccb.
