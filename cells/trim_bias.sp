* Gain trim base drivers

* Shunt regulator for one trim base net
* The net is compared with REF, which is VB itself while the switch is off and a
* tap about 0.2 V below VB while it is on. The shunt device, the feed resistor
* from VCC and the decoupling scale with the group and are placed in
* trim_bias.
.subckt trim_driver NET DRIVE SW VB SHUNT VCC FOOT VSS

* error amplifier
xqa VCC NET TAIL VSS npn13G2 Nx=1
xqb DRIVE REF TAIL VSS npn13G2 Nx=1
xrt TAIL SHUNT VSS rppd w=0.5u l=55u
xrl NET DRIVE VSS rppd w=0.5u l=103u

* compensation
* As in the VB regulator, the capacitor round the shunt device splits the
* poles of DRIVE and the net. Without it the largest group had 44 deg at tt.
xcm DRIVE NET cap_cmim w=10u l=10u

* reference tap
xrr1 VB REF VSS rppd w=0.5u l=25u
xrr2 REF LOW VSS rppd w=0.5u l=126u
xqsw LOW SW FOOT VSS npn13G2 Nx=1

.ends trim_driver

* One trim bit: the COL-side net VBM and the VCC-side net VBD
.subckt trim_bit VBM VBD DRM DRD TRIM VB SHUNT VCC FOOT VSS

xdm VBM DRM SWM VB SHUNT VCC FOOT VSS trim_driver
xdd VBD DRD SWD VB SHUNT VCC FOOT VSS trim_driver

* switch base delays
* A switch base charges through its resistor to Vbe before its tap drops, and
* leaves Vbe within a few nanoseconds when its control falls, so a net turns on
* before its partner turns off. The VCC-side switch is fed through the
* inverter's 50 k pull-up as well, so its own resistor is 10 k rather than
* 60 k, which keeps the overlap of the two sides short.
xrswm TRIM SWM VSS rppd w=0.5u l=116u
xcswm SWM VSS cap_cmim w=25u l=25u
xrswd TRIMB SWD VSS rppd w=0.5u l=19.3u
xcswd SWD VSS cap_cmim w=25u l=25u

* inverter
xqinv TRIMB TRIMI FOOT VSS npn13G2 Nx=1
xrbi TRIM TRIMI VSS rppd w=0.5u l=194u
xrpu VCC TRIMB VSS rppd w=0.5u l=97u

.ends trim_bit

.subckt trim_bias VBM1 VBM2 VBM4 VBM8 VBD1 VBD2 VBD4 VBD8 TRIM0 TRIM1 TRIM2 TRIM3 VB FOOT VCC VSS

* bits
xbit0 VBM1 VBD1 DRM1 DRD1 TRIM0 VB SHUNT VCC FOOT VSS trim_bit
xbit1 VBM2 VBD2 DRM2 DRD2 TRIM1 VB SHUNT VCC FOOT VSS trim_bit
xbit2 VBM4 VBD4 DRM4 DRD4 TRIM2 VB SHUNT VCC FOOT VSS trim_bit
xbit3 VBM8 VBD8 DRM8 DRD8 TRIM3 VB SHUNT VCC FOOT VSS trim_bit

* shunt devices
* Each carries about 16 uA a unit of its group, so that every driver's
* shunt runs at the current density of its pair and the on level sits at
* VB in every group. The emitters return to the shared SHUNT node, about
* 0.3 V above FOOT, so that DRIVE sits high enough to keep qb out of
* saturation with the pair's bases at the full net level.
xqsm1 VBM1 DRM1 SHUNT VSS npn13G2 Nx=1
xqsd1 VBD1 DRD1 SHUNT VSS npn13G2 Nx=1
xqsm2 VBM2 DRM2 SHUNT VSS npn13G2 Nx=2
xqsd2 VBD2 DRD2 SHUNT VSS npn13G2 Nx=2
xqsm4 VBM4 DRM4 SHUNT VSS npn13G2 Nx=4
xqsd4 VBD4 DRD4 SHUNT VSS npn13G2 Nx=4
xqsm8 VBM8 DRM8 SHUNT VSS npn13G2 Nx=8
xqsd8 VBD8 DRD8 SHUNT VSS npn13G2 Nx=8

* shunt return
xrsh SHUNT FOOT VSS rppd w=4u l=7.5u

* feed resistors
* About 16 uA a unit of the group at tt with the net on, above the 10 to
* 15 uA that a unit's base draws at the 1 dB point.
xfm1 VCC VBM1 VSS rppd w=0.5u l=26.2u
xfd1 VCC VBD1 VSS rppd w=0.5u l=26.2u
xfm2 VCC VBM2 VSS rppd w=1u l=30.3u
xfd2 VCC VBD2 VSS rppd w=1u l=30.3u
xfm4 VCC VBM4 VSS rppd w=2u l=33u
xfd4 VCC VBD4 VSS rppd w=2u l=33u
xfm8 VCC VBM8 VSS rppd w=4u l=34.4u
xfd8 VCC VBD8 VSS rppd w=4u l=34.4u

* decoupling
* One 22 um plate a unit, about 0.8 pF, keeps every net under 100/k ohm at 2 GHz.
xcm1_1 VBM1 VSS cap_cmim w=22u l=22u
xcm2_1 VBM2 VSS cap_cmim w=22u l=22u
xcm2_2 VBM2 VSS cap_cmim w=22u l=22u
xcm4_1 VBM4 VSS cap_cmim w=22u l=22u
xcm4_2 VBM4 VSS cap_cmim w=22u l=22u
xcm4_3 VBM4 VSS cap_cmim w=22u l=22u
xcm4_4 VBM4 VSS cap_cmim w=22u l=22u
xcm8_1 VBM8 VSS cap_cmim w=22u l=22u
xcm8_2 VBM8 VSS cap_cmim w=22u l=22u
xcm8_3 VBM8 VSS cap_cmim w=22u l=22u
xcm8_4 VBM8 VSS cap_cmim w=22u l=22u
xcm8_5 VBM8 VSS cap_cmim w=22u l=22u
xcm8_6 VBM8 VSS cap_cmim w=22u l=22u
xcm8_7 VBM8 VSS cap_cmim w=22u l=22u
xcm8_8 VBM8 VSS cap_cmim w=22u l=22u
xcd1_1 VBD1 VSS cap_cmim w=22u l=22u
xcd2_1 VBD2 VSS cap_cmim w=22u l=22u
xcd2_2 VBD2 VSS cap_cmim w=22u l=22u
xcd4_1 VBD4 VSS cap_cmim w=22u l=22u
xcd4_2 VBD4 VSS cap_cmim w=22u l=22u
xcd4_3 VBD4 VSS cap_cmim w=22u l=22u
xcd4_4 VBD4 VSS cap_cmim w=22u l=22u
xcd8_1 VBD8 VSS cap_cmim w=22u l=22u
xcd8_2 VBD8 VSS cap_cmim w=22u l=22u
xcd8_3 VBD8 VSS cap_cmim w=22u l=22u
xcd8_4 VBD8 VSS cap_cmim w=22u l=22u
xcd8_5 VBD8 VSS cap_cmim w=22u l=22u
xcd8_6 VBD8 VSS cap_cmim w=22u l=22u
xcd8_7 VBD8 VSS cap_cmim w=22u l=22u
xcd8_8 VBD8 VSS cap_cmim w=22u l=22u

.ends trim_bias
