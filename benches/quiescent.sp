Alotone quiescent power from power-up
.include ../cells/alotone_core.sp
.include ../cells/alotone_networks.sp
.include harness.sp
.include trim_pins.sp

xsup VCC IREFA IREFB EN 0 supplies
xcore IN COL TRAP VCC 0 IREFA IREFB EN 0 0 0 0 alotone_core
xnet RFIN RFOUT VCC 0 IN COL TRAP alotone_networks
rsource RFIN 0 50
rload RFOUT 0 50

* second copy at code 15, for the supply current over the code
xsup15 VCC15 IREFA15 IREFB15 EN15 0 supplies
xtrim15 TRIM15_0 TRIM15_1 TRIM15_2 TRIM15_3 0 trim_pins code=15
xcore15 IN15 COL15 TRAP15 VCC15 0 IREFA15 IREFB15 EN15 TRIM15_0 TRIM15_1 TRIM15_2 TRIM15_3 alotone_core
xnet15 RFIN15 RFOUT15 VCC15 0 IN15 COL15 TRAP15 alotone_networks
rsource15 RFIN15 0 50
rload15 RFOUT15 0 50

* ballast replicas
* Each carries a fixed current, so its voltage gives the resistance of branch A's
* ballast and of branch B's RB at the corner, and the voltages across those
* resistors give the branch emitter currents on a schematic or an extracted core.
isensea 0 SENSEA dc 0.6m
xsensea SENSEA 0 0 rsil w=2u l=5.3u
isenseb 0 SENSEB dc 1.05m
xsenseb SENSEB 0 0 rsil w=10.5u l=5.14u

.control
set num_threads=1
save VCC IREFA IREFB EN v.xsup.vmvcc#branch v.xsup.vmrefa#branch v.xsup.vmrefb#branch v.xsup.vmen#branch
+ v.xsup15.vmvcc#branch v.xtrim15.vmtrim0#branch v.xtrim15.vmtrim1#branch v.xtrim15.vmtrim2#branch v.xtrim15.vmtrim3#branch
+ SENSEA SENSEB xcore.xbrb.eb
+ xcore.xbra.e1 xcore.xbra.e2 xcore.xbra.e3 xcore.xbra.e4 xcore.xbra.e5 xcore.xbra.e6 xcore.xbra.e7 xcore.xbra.e8 xcore.xbra.e9 xcore.xbra.e10 xcore.xbra.e11 xcore.xbra.e12 xcore.xbra.e13 xcore.xbra.e14 xcore.xbra.e15 xcore.xbra.e16 xcore.xbra.e17 xcore.xbra.e18 xcore.xbra.e19 xcore.xbra.e20 xcore.xbra.e21 xcore.xbra.e22 xcore.xbra.e23 xcore.xbra.e24
tran 0.1n 600n 0 0.1n

* power into the four pins, averaged after settling
let pin = v(VCC)*i(v.xsup.vmvcc) + v(IREFA)*i(v.xsup.vmrefa) + v(IREFB)*i(v.xsup.vmrefb) + v(EN)*i(v.xsup.vmen)
meas tran p_w avg pin from=500n to=600n
meas tran ivcc_a avg i(v.xsup.vmvcc) from=500n to=600n
let p_mw = p_w*1e3
let ivcc_ma = ivcc_a*1e3
echo "p_mw = $&p_mw"
echo "ivcc_ma = $&ivcc_ma"

* supply and pin currents at code 15
meas tran ivcc15_a avg i(v.xsup15.vmvcc) from=500n to=600n
let isupply_change_pct = abs(ivcc15_a/ivcc_a - 1)*100
echo "isupply_change_pct = $&isupply_change_pct"
meas tran itrim0_a avg i(v.xtrim15.vmtrim0) from=500n to=600n
meas tran itrim1_a avg i(v.xtrim15.vmtrim1) from=500n to=600n
meas tran itrim2_a avg i(v.xtrim15.vmtrim2) from=500n to=600n
meas tran itrim3_a avg i(v.xtrim15.vmtrim3) from=500n to=600n
let itrim = abs(vector(4))
let itrim[0] = abs(itrim0_a)*1e6
let itrim[1] = abs(itrim1_a)*1e6
let itrim[2] = abs(itrim2_a)*1e6
let itrim[3] = abs(itrim3_a)*1e6
let itrim_max_ua = vecmax(itrim)
echo "itrim_max_ua = $&itrim_max_ua"

* branch currents against their mirror ratios
let vballast = 0
foreach unit 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24
  let vballast = vballast + v(xcore.xbra.e$unit)
end
meas tran vballast_v avg vballast from=500n to=600n
meas tran vrb_v avg xcore.xbrb.eb from=500n to=600n
meas tran vsensea_v avg SENSEA from=500n to=600n
meas tran vsenseb_v avg SENSEB from=500n to=600n
meas tran irefa_a avg i(v.xsup.vmrefa) from=500n to=600n
meas tran irefb_a avg i(v.xsup.vmrefb) from=500n to=600n
let rballast_ohm = vsensea_v/0.6m
let rb_ohm = vsenseb_v/1.05m
let ibranch_a_ma = vballast_v/rballast_ohm*1e3
let ibranch_b_ma = vrb_v/rb_ohm*1e3
let irefa_ma = irefa_a*1e3
let irefb_ma = irefb_a*1e3
let ratio_a_pct = (ibranch_a_ma/(12*irefa_ma) - 1)*100
let ratio_b_pct = (ibranch_b_ma/(7*irefb_ma) - 1)*100
echo "rballast_ohm = $&rballast_ohm"
echo "rb_ohm = $&rb_ohm"
echo "irefa_ma = $&irefa_ma"
echo "irefb_ma = $&irefb_ma"
echo "ibranch_a_ma = $&ibranch_a_ma"
echo "ibranch_b_ma = $&ibranch_b_ma"
echo "ratio_a_pct = $&ratio_a_pct"
echo "ratio_b_pct = $&ratio_b_pct"
.endc
.end
