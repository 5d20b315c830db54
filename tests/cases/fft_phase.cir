fft phase convention of ngspice against spectrum::from_samples (meas test deck)
* Two sine sources in series: a mean of 0.05 V, 0.3 V at 30 MHz with a
* phase of 40 deg (bin 3 of a 100 ns record) and 0.1 V at 200 MHz with a
* phase of -75 deg (bin 20). The record is the first 100 ns, 2048 points
* from t = 0, so tests/spectrum.test can write the same samples for
* spectrum::from_samples. The 1 ps step keeps the linear interpolation of
* linearize below 1e-7 of the amplitude at 200 MHz.

v1 a 0 dc 0 sin(0.05 0.3 30meg 0 0 40)
v2 sig a dc 0 sin(0 0.1 200meg 0 0 -75)
rl sig 0 1k
.save v(sig)
.tran 1p 100n 0 1p

.control
set num_threads=1
set specwindow=none
set wr_singlescale
set wr_vecnames
run
let sig = v(sig)
let lin-tstart = 0
let lin-tstop = 100n - 100n/2048
let lin-tstep = 100n/2048
linearize sig
fft sig
wrdata fft_phase.spectrum sig
.endc
.end
