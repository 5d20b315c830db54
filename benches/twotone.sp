Alotone two-tone intermodulation at -3 dBm per tone out
.include ../cells/alotone_core.sp
.include ../cells/alotone_networks.sp
.include harness.sp

* irefb_scale moves IREFB alone, for make bias-ratio
.param irefb_scale=1
xsup VCC IREFA IREFB EN 0 supplies ramp=0 irefb={irefb_scale}
xcore IN COL TRAP VCC GC IREFA IREFB EN 0 0 0 0 alotone_core
xnet RFIN RFOUT VCC 0 IN COL TRAP alotone_networks

* core ground return
* lgnd stands for the inductance that extraction leaves out, and is swept by
* make ground-sweep. It is zero in every signed-off run.
.param lgnd=0
lgnd GC 0 {lgnd}
rload RFOUT 0 50

* tones 10 MHz either side of fc behind 50 ohm
* ain is the EMF of each tone, set in .control. The model bench runs this deck
* with fc rewritten to 1.8 and 2.2 GHz, so fc must stay a multiple of 10 MHz.
.param fc=2.0g
.csparam fc={fc}
.param ain=0.05
vtone1 s1 0 dc 0 sin(0 {ain} {fc-10meg})
vtone2 emf s1 dc 0 sin(0 {ain} {fc+10meg})
rsource emf RFIN 50

.control
set num_threads=1
set specwindow=none
set wr_singlescale
set wr_vecnames
save RFOUT emf

* tone bins on the 10 MHz grid
let tt_centre = fc/10meg
let tt_k1 = tt_centre - 1
let tt_k2 = tt_centre + 1
set tt_lo_bin = "$&tt_k1"
set tt_hi_bin = "$&tt_k2"

* The largest step is 4.9 ps rather than 5 ps, so that no step ends a
* rounding error short of a breakpoint (the supplies' corners at 1 ns and
* 11 ns, and the stop time): two mismatch samples of the extracted core at
* tt failed there with 5 ps (timestep too small at a saturated switch), and
* passed with 4.9 ps, which moved IM3 by 0.01 dB in a third sample.
* first run at the small-signal guess
set tt_ain = 0.056
alterparam ain = $tt_ain
reset
tran 5p 150n 0 4.9p
let out = v(RFOUT)
let tend = time[length(time)-1]
let lin-tstart = tend - 100n
let lin-tstop = tend - 100n/2048
let lin-tstep = 100n/2048
linearize out
fft out
let tt_lo = mag(out[$tt_lo_bin])
let tt_hi = mag(out[$tt_hi_bin])

* correct the level once, to -3 dBm per tone (0.2238721 V into 50 ohm)
let tt_new = $tt_ain * 0.2238721/sqrt(tt_lo*tt_hi)
echo "twotone: first run tones $&tt_lo V and $&tt_hi V at ain $tt_ain V"
set tt_ain = "$&tt_new"
echo "twotone: ain corrected to $tt_ain V"
alterparam ain = $tt_ain
reset
tran 5p 150n 0 4.9p
let out = v(RFOUT)
let emf = v(emf)
let tend = time[length(time)-1]
let lin-tstart = tend - 100n
let lin-tstop = tend - 100n/2048
let lin-tstep = 100n/2048
linearize out emf
fft out emf
wrdata twotone.spectrum out emf
.endc
.end
