Alotone quiescent power from power-up
.include ../cells/alotone_core.sp
.include ../cells/alotone_networks.sp
.include harness.sp

xsup VCC IREFA IREFB EN 0 supplies
xcore IN COL TRAP VCC 0 IREFA IREFB EN alotone_core
xnet RFIN RFOUT VCC 0 IN COL TRAP alotone_networks
rsource RFIN 0 50
rload RFOUT 0 50

.control
set num_threads=1
save VCC IREFA IREFB EN v.xsup.vmvcc#branch v.xsup.vmrefa#branch v.xsup.vmrefb#branch v.xsup.vmen#branch
tran 0.1n 600n 0 0.1n

* power into the four pins, averaged after settling
let pin = v(VCC)*i(v.xsup.vmvcc) + v(IREFA)*i(v.xsup.vmrefa) + v(IREFB)*i(v.xsup.vmrefb) + v(EN)*i(v.xsup.vmen)
meas tran p_w avg pin from=500n to=600n
meas tran ivcc_a avg i(v.xsup.vmvcc) from=500n to=600n
let p_mw = p_w*1e3
let ivcc_ma = ivcc_a*1e3
echo "p_mw = $&p_mw"
echo "ivcc_ma = $&ivcc_ma"
.endc
.end
