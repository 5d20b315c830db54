Alotone disabled with references present
.include ../cells/alotone_core.sp
.include ../cells/alotone_networks.sp
.include harness.sp
.include trim_pins.sp

xsupoff VCC IREFA IREFB EN 0 supplies enable=0
xcore IN COL TRAP VCC 0 IREFA IREFB EN 0 0 0 0 alotone_core
xnet RFIN RFOUT VCC 0 IN COL TRAP alotone_networks
rsource RFIN 0 50
rload RFOUT 0 50

* second copy at its final levels, for the off-state S21
xsupac VCCA IREFAA IREFBA ENA 0 supplies enable=0 ramp=0
xcoreac INA COLA TRAPA VCCA 0 IREFAA IREFBA ENA 0 0 0 0 alotone_core
xnetac RFINA RFOUTA VCCA 0 INA COLA TRAPA alotone_networks
vp1 RFINA 0 dc 0 ac 1 portnum 1 z0 50
vp2 RFOUTA 0 dc 0 ac 0 portnum 2 z0 50

* third copy at code 15, for the supply current with every trim driver steered
xsupoff15 VCC15 IREFA15 IREFB15 EN15 0 supplies enable=0
xtrim15 TRIM15_0 TRIM15_1 TRIM15_2 TRIM15_3 0 trim_pins code=15
xcore15 IN15 COL15 TRAP15 VCC15 0 IREFA15 IREFB15 EN15 TRIM15_0 TRIM15_1 TRIM15_2 TRIM15_3 alotone_core
xnet15 RFIN15 RFOUT15 VCC15 0 IN15 COL15 TRAP15 alotone_networks
rsource15 RFIN15 0 50
rload15 RFOUT15 0 50

* 1 Tohm from every node to ground
* With EN low nothing conducts, so a node that a wiring slip leaves without a
* DC path (a base cut off from its bias cell) makes the operating point
* singular at ff_cold. The shunt gives every node one, and moved the figures
* at ff_cold by less than 0.01 uA and 0.002 dB.
.options rshunt=1e12

.control
set num_threads=1

* off-state gain at 2.0 GHz
op
sp lin 3 1.99g 2.01g
let s21_off_db = db(s_2_1[1])
echo "s21_off_db = $&s21_off_db"

* supply current, EN low, references on
save VCC v.xsupoff.vmvcc#branch v.xsupoff15.vmvcc#branch
tran 0.1n 600n 0 0.1n
meas tran ivcc_a avg i(v.xsupoff.vmvcc) from=500n to=600n
let ivcc_ua = ivcc_a*1e6
echo "ivcc_ua = $&ivcc_ua"
meas tran ivcc15_a avg i(v.xsupoff15.vmvcc) from=500n to=600n
let ivcc_code15_ua = ivcc15_a*1e6
echo "ivcc_code15_ua = $&ivcc_code15_ua"
.endc
.end
