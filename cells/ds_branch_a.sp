* Derivative-superposition branch A

.subckt ds_branch_a IN B C VSS

* input coupling
* 5.4 pF, equal to CinB, so that both bases take nearly the same share of IN
xcin1 IN B cap_cmim w=30u l=30u
xcin2 IN B cap_cmim w=30u l=30u
xcin3 IN B cap_cmim w=30u l=30u
xcin4 IN B cap_cmim w=30u l=30u

* main devices at 0.6 mA each
* Each rsil of 2 x 5.3 um is 22.9 ohm. With re of 28.5 ohm this sets F_A near 1.2,
* and the branch g3 lies within 2 % of its extreme at 14.4 mA.
xq1 C B e1 VSS npn13G2 Nx=1
xre1 e1 VSS VSS rsil w=2u l=5.3u
xq2 C B e2 VSS npn13G2 Nx=1
xre2 e2 VSS VSS rsil w=2u l=5.3u
xq3 C B e3 VSS npn13G2 Nx=1
xre3 e3 VSS VSS rsil w=2u l=5.3u
xq4 C B e4 VSS npn13G2 Nx=1
xre4 e4 VSS VSS rsil w=2u l=5.3u
xq5 C B e5 VSS npn13G2 Nx=1
xre5 e5 VSS VSS rsil w=2u l=5.3u
xq6 C B e6 VSS npn13G2 Nx=1
xre6 e6 VSS VSS rsil w=2u l=5.3u
xq7 C B e7 VSS npn13G2 Nx=1
xre7 e7 VSS VSS rsil w=2u l=5.3u
xq8 C B e8 VSS npn13G2 Nx=1
xre8 e8 VSS VSS rsil w=2u l=5.3u
xq9 C B e9 VSS npn13G2 Nx=1
xre9 e9 VSS VSS rsil w=2u l=5.3u
xq10 C B e10 VSS npn13G2 Nx=1
xre10 e10 VSS VSS rsil w=2u l=5.3u
xq11 C B e11 VSS npn13G2 Nx=1
xre11 e11 VSS VSS rsil w=2u l=5.3u
xq12 C B e12 VSS npn13G2 Nx=1
xre12 e12 VSS VSS rsil w=2u l=5.3u
xq13 C B e13 VSS npn13G2 Nx=1
xre13 e13 VSS VSS rsil w=2u l=5.3u
xq14 C B e14 VSS npn13G2 Nx=1
xre14 e14 VSS VSS rsil w=2u l=5.3u
xq15 C B e15 VSS npn13G2 Nx=1
xre15 e15 VSS VSS rsil w=2u l=5.3u
xq16 C B e16 VSS npn13G2 Nx=1
xre16 e16 VSS VSS rsil w=2u l=5.3u
xq17 C B e17 VSS npn13G2 Nx=1
xre17 e17 VSS VSS rsil w=2u l=5.3u
xq18 C B e18 VSS npn13G2 Nx=1
xre18 e18 VSS VSS rsil w=2u l=5.3u
xq19 C B e19 VSS npn13G2 Nx=1
xre19 e19 VSS VSS rsil w=2u l=5.3u
xq20 C B e20 VSS npn13G2 Nx=1
xre20 e20 VSS VSS rsil w=2u l=5.3u
xq21 C B e21 VSS npn13G2 Nx=1
xre21 e21 VSS VSS rsil w=2u l=5.3u
xq22 C B e22 VSS npn13G2 Nx=1
xre22 e22 VSS VSS rsil w=2u l=5.3u
xq23 C B e23 VSS npn13G2 Nx=1
xre23 e23 VSS VSS rsil w=2u l=5.3u
xq24 C B e24 VSS npn13G2 Nx=1
xre24 e24 VSS VSS rsil w=2u l=5.3u

.ends ds_branch_a
