Alotone gain trim settling after a code change
.include ../cells/alotone_core.sp
.include ../cells/alotone_networks.sp
.include harness.sp
.include trim_pins.sp

* code 7 to 8 at 30 ns and back at 250 ns, every bit flipping
xsup VCC IREFA IREFB EN 0 supplies ramp=0
xtrim TRIM0 TRIM1 TRIM2 TRIM3 0 trim_pins code=7 next=8 tchange=30n tback=250n
xcore IN COL TRAP VCC 0 IREFA IREFB EN TRIM0 TRIM1 TRIM2 TRIM3 alotone_core
xnet RFIN RFOUT VCC 0 IN COL TRAP alotone_networks
rload RFOUT 0 50

* -25 dBm available from 50 ohm at 2.0 GHz
vsource emf 0 dc 0 sin(0 35.5656m 2g)
rsource emf RFIN 50

* operating point guess
* On the extracted core at ss_cold the operating point fails after gmin and
* source stepping unless VB starts near its setpoint (0.834 VCC).
.nodeset v(xcore.vb)={0.834*vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save RFOUT TRIM3
tran 15.625p 470n 0 15.625p

* whole record onto 16 samples a carrier period
let out = v(RFOUT)
let trim3 = v(TRIM3)
let lin-tstart = 0
let lin-tstop = 470n
let lin-tstep = 31.25p
linearize out trim3
wrdata trim_settle.data out trim3
.endc
.end
