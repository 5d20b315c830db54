* Cascode base regulator and enable

.subckt cascode_bias VB ENB EN FOOT VCC VSS

* feed resistor
* About 0.48 kOhm sets 0.63 mA at tt, which covers the 13 fixed cascode
* bases at the 1 dB point and the trim drivers' reference taps. It is 4 um
* wide so that each head has contacts for the core's supply current, by
* which the current-density check bounds it (2.8 mA at ff_cold).
xrf VCC VB VSS rppd w=4u l=7.15u

* shunt devices
* Two units keep each near 0.6 mA at rest, with room to sink reversed base
* current under avalanche.
xqs1 VB DRIVE FOOT VSS npn13G2 Nx=1
xqs2 VB DRIVE FOOT VSS npn13G2 Nx=1

* compensation
* The base-to-VB capacitor opens a fast path round the shunt devices alone,
* which splits the poles. 15 x 15 um (about 0.34 pF) gives about 70 deg at tt.
xcm DRIVE VB cap_cmim w=15u l=15u

* VB sense divider
* The tap at 0.74 VB meets the reference tap when VB is 0.834 VCC, the
* setpoint of the old divider. It draws about 30 uA.
xr1 VB SENSE VSS rppd w=1u l=47.75u
xr2 SENSE FOOT VSS rppd w=1u l=140u

* VCC reference divider
* A tap at 0.62 VCC leaves the tail 0.2 V at ss_cold and keeps the
* reference device out of saturation at ss_hot.
xr3 VCC REF VSS rppd w=1u l=88u
xr4 REF FOOT VSS rppd w=1u l=143u

* error amplifier
* The 9.4 k tail gives about 35 uA at tt. The load returns to VB rather
* than VCC because its current then follows the tail's over temperature,
* which holds the pair's imbalance, and so VB, within 12 mV of the old
* divider at every corner.
xqa VCC SENSE TAIL VSS npn13G2 Nx=1
xqb DRIVE REF TAIL VSS npn13G2 Nx=1
xrt TAIL FOOT VSS rppd w=0.5u l=18u
xrl VB DRIVE VSS rppd w=0.5u l=59u

* foot switch
* Four units of Nx = 1 share the regulator's 1.3 mA, because the collector bar
* of one Nx = 4 device is too narrow for it. The 31 k base resistor gives
* about 30 uA, a forced beta near 45.
xqft1 FOOT ENS VSS VSS npn13G2 Nx=1
xqft2 FOOT ENS VSS VSS npn13G2 Nx=1
xqft3 FOOT ENS VSS VSS npn13G2 Nx=1
xqft4 FOOT ENS VSS VSS npn13G2 Nx=1
xrft EN ENS VSS rppd w=0.5u l=60u

* base decoupling
* 8 plates of 30 x 30 um give about 11 pF for the 13 fixed units.
xcd1 VB VSS cap_cmim w=30u l=30u
xcd2 VB VSS cap_cmim w=30u l=30u
xcd3 VB VSS cap_cmim w=30u l=30u
xcd4 VB VSS cap_cmim w=30u l=30u
xcd5 VB VSS cap_cmim w=30u l=30u
xcd6 VB VSS cap_cmim w=30u l=30u
xcd7 VB VSS cap_cmim w=30u l=30u
xcd8 VB VSS cap_cmim w=30u l=30u

* enable inverter
* The 20 k pull-up must hold ENB near 1 V while both clamps draw base current
* at ss_hot, where beta is lowest.
xqinv ENB ENI VSS VSS npn13G2 Nx=1
xrinv EN ENI VSS rppd w=0.5u l=180u
xrpu VCC ENB VSS rppd w=0.5u l=38u

.ends cascode_bias
