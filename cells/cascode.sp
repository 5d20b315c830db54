* Common-base cascode

.subckt cascode E COL VB VSS

* 28 units at about 0.6 mA each at rest
* At the 1 dB point a unit peaks at 2.8 mA at tt and 3.0 mA at ff_cold, under
* the kit's ICMAX of 3.5 mA, where 20 units reached 4.4 mA. The base-collector
* junctions conduct at the collector's trough and draw up to 0.3 mA from VB
* there, which the shunt regulator in cascode_bias sources.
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
xq14 COL VB E VSS npn13G2 Nx=1
xq15 COL VB E VSS npn13G2 Nx=1
xq16 COL VB E VSS npn13G2 Nx=1
xq17 COL VB E VSS npn13G2 Nx=1
xq18 COL VB E VSS npn13G2 Nx=1
xq19 COL VB E VSS npn13G2 Nx=1
xq20 COL VB E VSS npn13G2 Nx=1
xq21 COL VB E VSS npn13G2 Nx=1
xq22 COL VB E VSS npn13G2 Nx=1
xq23 COL VB E VSS npn13G2 Nx=1
xq24 COL VB E VSS npn13G2 Nx=1
xq25 COL VB E VSS npn13G2 Nx=1
xq26 COL VB E VSS npn13G2 Nx=1
xq27 COL VB E VSS npn13G2 Nx=1
xq28 COL VB E VSS npn13G2 Nx=1

.ends cascode
