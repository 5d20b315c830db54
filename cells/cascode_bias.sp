* Cascode base bias and enable

.subckt cascode_bias VB ENB EN VCC VSS

* divider
* 68 ohm over 305 ohm puts VB near 0.82 VCC with 55 ohm Thevenin and 4.5 mA.
* Near the 1 dB point the collector swings below VB and the cascode's
* base-collector junctions draw current from VB at every corner, most at tt.
* This divider holds the sag to 19 mV there, where 0.22 k gave 47 mV.
xrt VCC VB VSS rppd w=16u l=3.86u
xrbot VB FOOT VSS rppd w=16u l=18.56u

* foot switch
* Four units share the divider current. One unit, at twice ikf, left 27 mV of sag.
xqft FOOT ENS VSS VSS npn13G2 Nx=4
xrft EN ENS VSS rppd w=0.5u l=60u

* base decoupling
xcd1 VB VSS cap_cmim w=30u l=30u
xcd2 VB VSS cap_cmim w=30u l=30u
xcd3 VB VSS cap_cmim w=30u l=30u
xcd4 VB VSS cap_cmim w=30u l=30u
xcd5 VB VSS cap_cmim w=30u l=30u
xcd6 VB VSS cap_cmim w=30u l=30u
xcd7 VB VSS cap_cmim w=30u l=30u
xcd8 VB VSS cap_cmim w=30u l=30u
xcd9 VB VSS cap_cmim w=30u l=30u
xcd10 VB VSS cap_cmim w=30u l=30u
xcd11 VB VSS cap_cmim w=30u l=30u
xcd12 VB VSS cap_cmim w=30u l=30u
xcd13 VB VSS cap_cmim w=30u l=30u
xcd14 VB VSS cap_cmim w=30u l=30u

* enable inverter
* The 20 k pull-up must hold ENB near 1 V while both clamps draw base current
* at ss_hot, where beta is lowest.
xqinv ENB ENI VSS VSS npn13G2 Nx=1
xrinv EN ENI VSS rppd w=0.5u l=180u
xrpu VCC ENB VSS rppd w=0.5u l=38u

.ends cascode_bias
