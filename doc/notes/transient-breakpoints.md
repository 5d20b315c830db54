# Transients of the extracted core stalling at breakpoints

## Failure

After the helpers' supply filter and the wider regulator feed were drawn, `signoff sim signoff/alotone.toml density --corner ff_cold --samples 0 -j 1` stopped in its compress run with "Timestep too small; time = 5.01e-07, timestep = 1.25e-23: trouble with xcore.xcasbias_xqinv", the saturated enable inverter, at the corner of the drive's PWL source at 501 ns. The same deck had run through at ff_cold on the layout before. A clean-clone `.ci/run` of commit 5ec8f76, whose compress deck ran at a relative tolerance of 5e-4, then gave three more: the compress bench at ss_hot at 1054.79 ns in the +8 dBm overdrive (at a branch B unit), and two of the 30 mismatch samples of the two-tone bench at tt, at 1 ns (the supplies' PWL corner, at the regulator's foot switch) and at 1 ns (at a trim switch).

## Cause

Every failure but one fell on a breakpoint: a corner of a PWL source, or the stop time. ngspice restarts the integration at a breakpoint with a small first step, and there the saturated npn13G2 switches of the drawn core (the enable inverter, the regulator's foot switch, the trim switches) failed to converge at any step down to 1e-23 s. The two-tone deck takes 5 ps steps, so after 200 of them the step that meets the corner at 1 ns is a rounding error long. Which run meets a failing corner changes with any change to the netlist, so the failures moved between corners and samples.

Tried on the decks that signoff wrote, each run to the failing point or to the end:

| Deck and change | Result |
|---|---|
| compress at ff_cold with gmin 1e-13, rshunt 1e12, maxord 2, itl4 40 or itl4 100 | failed at 501 ns |
| compress at ff_cold with reltol 5e-4 | ran through; at ss_cold the same table within 0.01 dB below the 1 dB point, 14 % more CPU |
| compress at ss_hot with reltol 5e-4 | failed at 1054.79 ns in the overdrive |
| compress at ff_cold with 9.7 ps steps | failed at 901 ns |
| compress with the drive stepped by tanh edges, default tolerance | ran through at tt, ss_cold, ss_hot and ff_cold |
| two-tone samples 6 and 7 at tt with the supplies' flat corners moved past the run | sample 6 ran through, sample 7 failed at the stop time |
| two-tone samples 6 and 7 at tt with 4.9 ps steps | both ran through; sample 6's IM3 moved by 0.01 dB |

## Fix

The compress deck steps its drive with a sum of tanh edges (0.55 ns from 10 to 90 %, centred 0.5 ns after each 50 ns mark), which set no breakpoints, and keeps ngspice's default tolerances. The source levels at the measured windows are those of the PWL source: the available power reads −29.9994 dBm for −30 dBm at tt, because the next edge has begun by 2 % at the window's end. The two-tone and reference decks take at most 4.9 ps a step, so no step ends a rounding error short of a breakpoint.
