Alotone small-signal S-parameters and input trap
.include ../cells/alotone_core.sp
.include ../cells/alotone_networks.sp
.include harness.sp

xsup VCC IREFA IREFB EN 0 supplies ramp=0
xcore IN COL TRAP VCC GC IREFA IREFB EN 0 0 0 0 alotone_core
xnet RFIN RFOUT VCC 0 IN COL TRAP alotone_networks

* core ground return
* lgnd stands for the inductance that extraction leaves out, and is swept by
* make ground-sweep. It is zero in every signed-off run.
.param lgnd=0
lgnd GC 0 {lgnd}
vp1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
vp2 RFOUT 0 dc 0 ac 0 portnum 2 z0 50

* operating point guess
* On the extracted core at ss_cold the operating point fails after gmin and
* source stepping unless VB starts near its setpoint (0.834 VCC).
.nodeset v(xcore.vb)={0.834*vdd}

.control
set num_threads=1
op

* gain and match at 2.0 GHz
sp lin 3 1.99g 2.01g
let s21_db = db(s_2_1[1])
let s11_db = db(s_1_1[1])
echo "s21_db = $&s21_db"
echo "s11_db = $&s11_db"

* input node and trap across the second-harmonic band
ac lin 9 3.98g 4.02g
let zin = mag(v(in)/i(l.xnet.lser))
let ztrap = mag(v(in)/i(l.xnet.lt))
let zin_max = vecmax(zin)
let ztrap_max = vecmax(ztrap)
echo "zin_4g_max_ohm = $&zin_max"
echo "ztrap_4g_max_ohm = $&ztrap_max"
.endc
.end
