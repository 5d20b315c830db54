* Cascode base bias and enable

.subckt cascode_bias VB ENB EN VCC VSS

* divider
* 0.27 k over 1.2 k puts VB near 0.82 VCC with 0.22 k Thevenin. The cascode's
* base current doubles to about 180 uA at the 1 dB point at ss_hot, where its
* beta falls on the current peaks, and this holds the sag under 30 mV.
xrt VCC VB VSS rppd w=4u l=3.86u
xrbot VB FOOT VSS rppd w=4u l=18.56u

* foot switch
xqft FOOT ENS VSS VSS npn13G2 Nx=1
xrft EN ENS VSS rppd w=0.5u l=180u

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
