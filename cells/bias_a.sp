* Beta-helper bias for branch A

.subckt bias_a IREF B ENB VCC VSS

* reference pair
* Each unit copies one of branch A's 24 units with its ballast, so the branch
* runs at 12 times IREF.
xqr1 RC BR er1 VSS npn13G2 Nx=1
xrr1 er1 VSS VSS rsil w=2u l=5.3u
xqr2 RC BR er2 VSS npn13G2 Nx=1
xrr2 er2 VSS VSS rsil w=2u l=5.3u

* reference level shift
* The diode drops the reference units' Vce to one Vbe, near the branch units'
* 0.6 V, so both self-heat alike.
xqrc IREF IREF RC VSS npn13G2 Nx=1

* compensation at the reference node
* Rz places a zero near the pole that CinA forms with the helper in the
* amplifier, so the loop crosses over near 250 MHz.
xrz IREF CZ VSS rppd w=2u l=3.8u
xcc1 CZ VSS cap_cmim w=28u l=28u
xcc2 CZ VSS cap_cmim w=28u l=28u
xcc3 CZ VSS cap_cmim w=28u l=28u

* helper follower
xqh VCC IREF BL VSS npn13G2 Nx=4
xrpd BL VSS VSS rppd w=0.5u l=140u

* reference base filter
* The reference bases take BL through a 0.8 GHz low-pass, so they see about
* 37 % of the RF on the bias line and the branch current can rise with drive.
* At 0.7 GHz the loop had 44 degrees at ff_cold on the extracted core.
xrf BL BR VSS rppd w=1u l=3.6u
xcf BR VSS cap_cmim w=11.2u l=11.2u

* ballast to the RF base
xrb BL B VSS rsil w=2u l=1.6u

* enable clamp
xqcl IREF ENBC VSS VSS npn13G2 Nx=1
xrcl ENB ENBC VSS rppd w=0.5u l=40u

.ends bias_a
