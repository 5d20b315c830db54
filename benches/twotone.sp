Alotone two-tone intermodulation at -3 dBm per tone out
.include ../cells/alotone_core.sp
.include ../cells/alotone_networks.sp
.include harness.sp

* irefb_scale moves IREFB alone, for make bias-ratio
.param irefb_scale=1
xsup VCC IREFA IREFB EN 0 supplies ramp=0 irefb={irefb_scale}
xcore IN COL TRAP VCC GC IREFA IREFB EN alotone_core
xnet RFIN RFOUT VCC 0 IN COL TRAP alotone_networks

* core ground return
* lgnd stands for the inductance that extraction leaves out, and is swept by
* make ground-sweep. It is zero in every signed-off run.
.param lgnd=0
lgnd GC 0 {lgnd}
rload RFOUT 0 50

* tones at 1.99 and 2.01 GHz behind 50 ohm
* ain is the EMF of each tone, set in .control
.param ain=0.05
vtone1 s1 0 dc 0 sin(0 {ain} 1.99g)
vtone2 emf s1 dc 0 sin(0 {ain} 2.01g)
rsource emf RFIN 50

.control
set num_threads=1
set specwindow=none
set wr_singlescale
set wr_vecnames
save RFOUT

* first run at the small-signal guess
set tt_ain = 0.056
alterparam ain = $tt_ain
reset
tran 5p 150n 0 5p
let out = v(RFOUT)
let tend = time[length(time)-1]
let lin-tstart = tend - 100n
let lin-tstop = tend - 100n/2048
let lin-tstep = 100n/2048
linearize out
fft out
let tt_lo = mag(out[199])
let tt_hi = mag(out[201])

* correct the level once, to -3 dBm per tone (0.2238721 V into 50 ohm)
let tt_new = $tt_ain * 0.2238721/sqrt(tt_lo*tt_hi)
echo "twotone: first run tones $&tt_lo V and $&tt_hi V at ain $tt_ain V"
set tt_ain = "$&tt_new"
echo "twotone: ain corrected to $tt_ain V"
alterparam ain = $tt_ain
reset
tran 5p 150n 0 5p
let out = v(RFOUT)
let tend = time[length(time)-1]
let lin-tstart = tend - 100n
let lin-tstop = tend - 100n/2048
let lin-tstep = 100n/2048
linearize out
fft out
wrdata twotone.spectrum out
.endc
.end
