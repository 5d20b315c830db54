Alotone IM3 against the reference build without branch B
.include ../cells/alotone_core.sp
.include ../cells/alotone_networks.sp
.include ../cells/alotone_ref_core.sp
.include harness.sp

* amplifier
xsup VCC IREFA IREFB EN 0 supplies ramp=0
xcore IN COL TRAP VCC 0 IREFA IREFB EN 0 0 0 0 alotone_core
xnet RFIN RFOUT VCC 0 IN COL TRAP alotone_networks
rload RFOUT 0 50
.param ain=0.05
vtone1 s1 0 dc 0 sin(0 {ain} 1.99g)
vtone2 emf s1 dc 0 sin(0 {ain} 2.01g)
rsource emf RFIN 50

* reference build on its own supplies
* It has no IREFB pin, so that source only loads a resistor.
xsupref VCCR IREFAR IREFBR ENR 0 supplies ramp=0
xrefcore INR COLR TRAPR VCCR 0 IREFAR ENR alotone_ref_core
xrefnet RFINR RFOUTR VCCR 0 INR COLR TRAPR alotone_networks
rdump IREFBR 0 10k
rloadr RFOUTR 0 50
.param ainr=0.05
vtone1r s1r 0 dc 0 sin(0 {ainr} 1.99g)
vtone2r emfr s1r dc 0 sin(0 {ainr} 2.01g)
rsourcer emfr RFINR 50

.control
set num_threads=1
set specwindow=none
set wr_singlescale
set wr_vecnames
save RFOUT RFOUTR

* The largest step is 4.9 ps rather than 5 ps, so that no step ends a
* rounding error short of a breakpoint (the supplies' corners at 1 ns and
* 11 ns, and the stop time): two mismatch samples of the extracted core at
* tt failed there with 5 ps (timestep too small at a saturated switch), and
* passed with 4.9 ps, which moved IM3 by 0.01 dB in a third sample.
* first run at the small-signal guess
set tt_ain = 0.056
set tt_ainr = 0.056
alterparam ain = $tt_ain
alterparam ainr = $tt_ainr
reset
tran 5p 150n 0 4.9p
let out = v(RFOUT)
let outr = v(RFOUTR)
let tend = time[length(time)-1]
let lin-tstart = tend - 100n
let lin-tstop = tend - 100n/2048
let lin-tstep = 100n/2048
linearize out outr
fft out outr

* correct each level once, to -3 dBm per tone (0.2238721 V into 50 ohm)
let tt_new = $tt_ain * 0.2238721/sqrt(mag(out[199])*mag(out[201]))
let tt_newr = $tt_ainr * 0.2238721/sqrt(mag(outr[199])*mag(outr[201]))
set tt_ain = "$&tt_new"
set tt_ainr = "$&tt_newr"
echo "reference: ain corrected to $tt_ain V, reference build to $tt_ainr V"
alterparam ain = $tt_ain
alterparam ainr = $tt_ainr
reset
tran 5p 150n 0 4.9p
let out = v(RFOUT)
let outr = v(RFOUTR)
let tend = time[length(time)-1]
let lin-tstart = tend - 100n
let lin-tstop = tend - 100n/2048
let lin-tstep = 100n/2048
linearize out outr
fft out outr
wrdata twotone.spectrum out
let out = outr
wrdata reference.spectrum out
.endc
.end
