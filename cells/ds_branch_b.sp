* Derivative-superposition branch B

.subckt ds_branch_b IN B C VSS

* input coupling
* 5.4 pF, equal to CinA. At half this value the bias cell's RF impedance moved
* IM3 by up to 5 dB, because it shifted the drive of branch B against branch A.
xcin1 IN B cap_cmim w=30u l=30u
xcin2 IN B cap_cmim w=30u l=30u
xcin3 IN B cap_cmim w=30u l=30u
xcin4 IN B cap_cmim w=30u l=30u

* cancelling devices at 75 uA each
* 14 units give branch B the same share of re in its emitter as branch A has
* (doc/split.md). 15 units left branch B's g3 about 10 % too large.
xq1 C B EB VSS npn13G2 Nx=1
xq2 C B EB VSS npn13G2 Nx=1
xq3 C B EB VSS npn13G2 Nx=1
xq4 C B EB VSS npn13G2 Nx=1
xq5 C B EB VSS npn13G2 Nx=1
xq6 C B EB VSS npn13G2 Nx=1
xq7 C B EB VSS npn13G2 Nx=1
xq8 C B EB VSS npn13G2 Nx=1
xq9 C B EB VSS npn13G2 Nx=1
xq10 C B EB VSS npn13G2 Nx=1
xq11 C B EB VSS npn13G2 Nx=1
xq12 C B EB VSS npn13G2 Nx=1
xq13 C B EB VSS npn13G2 Nx=1
xq14 C B EB VSS npn13G2 Nx=1

* shared degeneration
* RB with its metal is 5.07 ohm, about three times branch A's ballast over 14. On
* the extracted core IM3 improved at every corner as RB rose from 1.6 to 5 ohm,
* and at 6.5 ohm ss_cold and ff_cold were worse again
* (doc/notes/branch-b-degeneration.md). The drawn emitter net and RB's return
* add 0.79 ohm (doc/layout.md), so RB itself is 4.28 ohm. It is 10.5 um wide
* so that the contacts of each head carry branch B's 7.4 mA at the 1 dB point
* of ff_cold.
xrb EB VSS VSS rsil w=10.5u l=5.14u

* phase trim
* CB of 16.2 pF rotates branch B's emitter impedance by 0.8 rad at 2 GHz with
* RB's 5.07 ohm. A sweep from 2.7 to 21.6 pF on the extracted core put the
* best IM3 at ss_cold, the binding corner, at 16.2 pF, 0.6 dB better there than
* the 10.8 pF chosen with the schematic's 1.63 ohm, and 1.1 dB worse at tt
* (doc/split.md).
xcb1 EB VSS cap_cmim w=30u l=30u
xcb2 EB VSS cap_cmim w=30u l=30u
xcb3 EB VSS cap_cmim w=30u l=30u
xcb4 EB VSS cap_cmim w=30u l=30u
xcb5 EB VSS cap_cmim w=30u l=30u
xcb6 EB VSS cap_cmim w=30u l=30u
xcb7 EB VSS cap_cmim w=30u l=30u
xcb8 EB VSS cap_cmim w=30u l=30u
xcb9 EB VSS cap_cmim w=30u l=30u
xcb10 EB VSS cap_cmim w=30u l=30u
xcb11 EB VSS cap_cmim w=30u l=30u
xcb12 EB VSS cap_cmim w=30u l=30u

.ends ds_branch_b
