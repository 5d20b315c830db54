# Operating point of the benches at ss_cold

## Failure

On the drawn regulator, `signoff sim signoff/alotone.toml vb_loop --corner ss_cold --samples 0 -j 1` printed no phase margin. The operating point failed after dynamic gmin stepping, true gmin stepping and source stepping ("Transient op failed, timestep too small"). The same bench on the schematic gave 76.5° at ss_cold, and the other three corners passed on the extracted core.

## Cause

The regulator's DC solution is hard to find from zero at −40 °C with the kit's self-heating HBT model. The compress and density benches, which start from a supply ramp in a transient, settle VB at its setpoint at ss_cold, so the circuit itself starts.

## Fix

The bench sets `.nodeset v(xcore.vb)={0.834*vdd}`, the regulator's setpoint. The margin on the extracted core is then 74.3° at ss_cold, and the figures at tt, ss_hot and ff_cold are the same as without the nodeset.

## The other benches that start from an operating point

The first whole sign-off run of the drawn regulator (`make check` in a clean clone of commit 72be3be) met the same failure in the stability and bias_loop benches at ss_cold, so their four rows got no value there. sparam, stability and bias_loop now carry the same nodeset. `signoff sim signoff/alotone.toml stability bias_loop --corner ss_cold --samples 0` then gave K of at least 15.6 and loop margins of 52.1° (A) and 51.4° (B). The disable bench needs none, because with EN low the regulator is off.
