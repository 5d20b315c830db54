Alotone Rollett stability from 0.1 to 10 GHz
.include ../cells/alotone_core.sp
.include ../cells/alotone_networks.sp
.include harness.sp

xsup VCC IREFA IREFB EN 0 supplies ramp=0
xcore IN COL TRAP VCC 0 IREFA IREFB EN 0 0 0 0 alotone_core
xnet RFIN RFOUT VCC 0 IN COL TRAP alotone_networks
vp1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
vp2 RFOUT 0 dc 0 ac 0 portnum 2 z0 50

* operating point guess
* On the extracted core at ss_cold the operating point fails after gmin and
* source stepping unless VB starts near its setpoint (0.834 VCC).
.nodeset v(xcore.vb)={0.834*vdd}

.control
set num_threads=1
op
sp dec 100 0.1g 10g

* S11 and S21 for the datasheet's plot
set wr_singlescale
set wr_vecnames
wrdata sparam.data s_1_1 s_2_1

* Rollett factor and determinant
* meas on sp data crashes this ngspice, so the extremes come from vecmin and vecmax
let delta = mag(s_1_1*s_2_2 - s_1_2*s_2_1)
let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + delta^2)/(2*mag(s_1_2*s_2_1))
let k_min = vecmin(k)
let delta_max = vecmax(delta)
echo "k_min = $&k_min"
echo "delta_max = $&delta_max"

* frequency of the least K
let index = 0
let at = 0
while index < length(k)
  if k[index] = k_min
    let at = frequency[index]/1e9
  end
  let index = index + 1
end
echo "k_min_ghz = $&at"
.endc
.end
