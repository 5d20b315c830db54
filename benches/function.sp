Alotone transient gain from power-up
.include ../cells/alotone_core.sp
.include ../cells/alotone_networks.sp
.include harness.sp

xsup VCC IREFA IREFB EN 0 supplies
xcore IN COL TRAP VCC 0 IREFA IREFB EN 0 0 0 0 alotone_core
xnet RFIN RFOUT VCC 0 IN COL TRAP alotone_networks

* -25 dBm available from 50 ohm at 2.0 GHz
vsource emf 0 dc 0 sin(0 35.5656m 2g)
rsource emf RFIN 50
rload RFOUT 0 50

.control
set num_threads=1
set specwindow=none
set wr_singlescale
set wr_vecnames
save RFOUT emf
tran 10p 400n 0 10p

* last 100 ns onto 2048 points, end point excluded
let out = v(RFOUT)
let emf = v(emf)
let tend = time[length(time)-1]
let lin-tstart = tend - 100n
let lin-tstop = tend - 100n/2048
let lin-tstep = 100n/2048
linearize out emf
fft out emf
wrdata gain.spectrum out emf
.endc
.end
