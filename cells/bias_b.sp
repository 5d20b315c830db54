* Beta-helper bias for branch B

.subckt bias_b IREF B ENB VCC VSS

* reference pair
* Two units share 7 times RB's 5.07 ohm with its metal, copying branch B's 14
* units, so the branch runs at 7 times IREF. The drawn rr has 0.66 ohm of metal
* in its path (doc/layout.md), so it is 34.83 ohm itself.
xqr1 RC BR er VSS npn13G2 Nx=1
xqr2 RC BR er VSS npn13G2 Nx=1
xrr er VSS VSS rsil w=0.929u l=3.37u

* reference level shift
* The diode drops the reference units' Vce to one Vbe, near the branch units'
* 0.6 V, so both self-heat alike.
xqrc IREF IREF RC VSS npn13G2 Nx=1

* compensation at the reference node
xrz IREF CZ VSS rppd w=2u l=6u
xcc1 CZ VSS cap_cmim w=28.3u l=28.3u

* helper follower
xrbs IREF HB VSS rppd w=1u l=6u
xqh VCC HB BL VSS npn13G2 Nx=3
xrpd BL VSS VSS rppd w=0.5u l=389u

* helper sink
* A unit on the reference bases pulls a PTAT current from BL, so the helper's
* VT/I stays near 350 ohm over corners. Its transconductance from the filtered
* reference bases also closes a fast path around the loop's integrator.
xqs BL BR es VSS npn13G2 Nx=1
xrs es VSS VSS rsil w=2u l=21.5u

* reference base filter
xrf BL BR VSS rppd w=1u l=11.4u
xcf BR VSS cap_cmim w=6.7u l=6.7u

* ballast to the RF base
xrb BL B VSS rsil w=2u l=1.6u

* enable clamp
xqcl IREF ENBC VSS VSS npn13G2 Nx=1
xrcl ENB ENBC VSS rppd w=0.5u l=40u

.ends bias_b
