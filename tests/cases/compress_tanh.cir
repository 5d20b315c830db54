compress-bench sweep around an ideal tanh limiter (meas test deck)
* A 50 ohm source drives a matched 50 ohm input; the output is
* 0.5*tanh(20*v(in)) across 50 ohm (small-signal gain 20 dB). The input
* sweep writes compress.table for meas/compress.tcl, one row per level.
* .control vectors and variables:
*   pin          loop variable, available source power (dBm)
*   cp_amp       vector, EMF amplitude for pin: 10^((pin - 3.9794001)/20),
*                since Pavail = EMF^2/(8*50)
*   out          vector, the output across the load
*   vce          vector, a stand-in for an internal voltage (here 1 + v(in));
*                a bench uses its devices' voltages and peaks
*   cp_pout      vector, output tone power: db(out[200]) + 10 dBm
*   cp_vmin, cp_vmax   variables, the min and peak of vce over the record
* The last three columns are constants here.

.param ain=0.01
vs emf 0 dc 0 sin(0 {ain} 2g)
rs emf in 50
rin in 0 50
bamp out 0 v = 0.5*tanh(20*v(in))
rl out 0 50
.save v(out) v(in)
.tran 5p 150n 0 5p

.control
set num_threads=1
set specwindow=none
echo "pin_dbm pout_dbm vce_in_min_v vce_in_peak_v vcb_cas_peak_v vbcas_v icc_ma" > compress.table
foreach pin -45 -40 -35 -30 -25 -24 -23 -22 -21 -20 -19 -18 -17 -16 -15 -14 -13 -12 -11 -10
  let cp_amp = 10^(($pin - 3.9794001)/20)
  set cp_ampv = "$&cp_amp"
  alterparam ain = $cp_ampv
  reset
  run
  let out = v(out)
  let vce = 1 + v(in)
  let tend = time[length(time)-1]
  let lin-tstart = tend - 100n
  let lin-tstop = tend - 100n/2048
  let lin-tstep = 100n/2048
  linearize out vce
  let cp_vmin = vecmin(vce)
  let cp_vmax = vecmax(vce)
  set cp_vminv = "$&cp_vmin"
  set cp_vmaxv = "$&cp_vmax"
  fft out
  let cp_pout = db(out[200]) + 10
  echo "$pin $&cp_pout $cp_vminv $cp_vmaxv 1.2 1.4 20.0" >> compress.table
  destroy all
end
.endc
.end
