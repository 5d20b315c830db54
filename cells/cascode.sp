* Common-base cascode with gain trim pairs

.subckt cascode E COL VB VCC VBM1 VBM2 VBM4 VBM8 VBD1 VBD2 VBD4 VBD8 VSS

* fixed units
* 28 units conduct at every trim code, at about 0.6 mA each at rest. At the
* 1 dB point a unit peaks at 2.8 mA at tt and 3.0 mA at ff_cold, under the
* kit's ICMAX of 3.5 mA. The base-collector junctions conduct at the
* collector's trough and draw 10 to 15 uA a unit from the base nets there.
xq1 COL VB E VSS npn13G2 Nx=1
xq2 COL VB E VSS npn13G2 Nx=1
xq3 COL VB E VSS npn13G2 Nx=1
xq4 COL VB E VSS npn13G2 Nx=1
xq5 COL VB E VSS npn13G2 Nx=1
xq6 COL VB E VSS npn13G2 Nx=1
xq7 COL VB E VSS npn13G2 Nx=1
xq8 COL VB E VSS npn13G2 Nx=1
xq9 COL VB E VSS npn13G2 Nx=1
xq10 COL VB E VSS npn13G2 Nx=1
xq11 COL VB E VSS npn13G2 Nx=1
xq12 COL VB E VSS npn13G2 Nx=1
xq13 COL VB E VSS npn13G2 Nx=1

* trim pairs
* Of each pair the unit on COL conducts with its trim bit low and the unit
* on VCC with its bit high, so code n steers n of the 28 units into VCC.
xqm1_1 COL VBM1 E VSS npn13G2 Nx=1
xqd1_1 VCC VBD1 E VSS npn13G2 Nx=1
xqm2_1 COL VBM2 E VSS npn13G2 Nx=1
xqd2_1 VCC VBD2 E VSS npn13G2 Nx=1
xqm2_2 COL VBM2 E VSS npn13G2 Nx=1
xqd2_2 VCC VBD2 E VSS npn13G2 Nx=1
xqm4_1 COL VBM4 E VSS npn13G2 Nx=1
xqd4_1 VCC VBD4 E VSS npn13G2 Nx=1
xqm4_2 COL VBM4 E VSS npn13G2 Nx=1
xqd4_2 VCC VBD4 E VSS npn13G2 Nx=1
xqm4_3 COL VBM4 E VSS npn13G2 Nx=1
xqd4_3 VCC VBD4 E VSS npn13G2 Nx=1
xqm4_4 COL VBM4 E VSS npn13G2 Nx=1
xqd4_4 VCC VBD4 E VSS npn13G2 Nx=1
xqm8_1 COL VBM8 E VSS npn13G2 Nx=1
xqd8_1 VCC VBD8 E VSS npn13G2 Nx=1
xqm8_2 COL VBM8 E VSS npn13G2 Nx=1
xqd8_2 VCC VBD8 E VSS npn13G2 Nx=1
xqm8_3 COL VBM8 E VSS npn13G2 Nx=1
xqd8_3 VCC VBD8 E VSS npn13G2 Nx=1
xqm8_4 COL VBM8 E VSS npn13G2 Nx=1
xqd8_4 VCC VBD8 E VSS npn13G2 Nx=1
xqm8_5 COL VBM8 E VSS npn13G2 Nx=1
xqd8_5 VCC VBD8 E VSS npn13G2 Nx=1
xqm8_6 COL VBM8 E VSS npn13G2 Nx=1
xqd8_6 VCC VBD8 E VSS npn13G2 Nx=1
xqm8_7 COL VBM8 E VSS npn13G2 Nx=1
xqd8_7 VCC VBD8 E VSS npn13G2 Nx=1
xqm8_8 COL VBM8 E VSS npn13G2 Nx=1
xqd8_8 VCC VBD8 E VSS npn13G2 Nx=1

.ends cascode
