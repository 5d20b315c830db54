Alotone output compression at 2.0 GHz
.include ../cells/alotone_core.sp
.include ../cells/alotone_networks.sp
.include harness.sp

xsup VCC IREFA IREFB EN 0 supplies ramp=0
xcore IN COLC TRAP VCCC 0 IREFA IREFB EN 0 0 0 0 alotone_core
xnet RFIN RFOUT VCC 0 IN COL TRAP alotone_networks
rload RFOUT 0 50

* meters on the core's collector and supply pins
vmcol COL COLC 0
vmcore VCC VCCC 0

* ballast replicas
* Each carries a fixed current, so its voltage gives the resistance of branch
* A's ballast and of RB at the corner, which turns emitter voltages into currents.
isensea 0 SENSEA dc 0.6m
xsensea SENSEA 0 0 rsil w=2u l=5.3u
isenseb 0 SENSEB dc 1.05m
xsenseb SENSEB 0 0 rsil w=10.5u l=5.14u

* cascode units, as in cells/cascode.sp
.csparam ncas=28

* 2.0 GHz source stepped every 50 ns
* The EMF steps give -30 to +2 dBm available from 50 ohm, in 1 dB steps from -12 dBm,
* then 50 ns of overdrive at +8 dBm and 100 ns back at -30 dBm for the recovery.
* Each step is a tanh edge, 0.55 ns from 10 to 90 %, centred 0.5 ns after the 50 ns mark.
* A smooth source sets no breakpoints: at the corners of a PWL source the
* extracted core failed to converge at ff_cold (timestep too small at the
* saturated enable inverter at 501 ns, and at 901 ns with a 9.7 ps step). A
* relative tolerance of 5e-4 ran through there but failed at ss_hot in the
* overdrive.
.func edge(t0) {0.5*(1 + tanh((time - t0)/0.25n))}
bamp amp 0 v = 0.02
+ +0.0116979*edge(50.5n) +0.0185398*edge(100.5n) +0.020725*edge(150.5n)
+ +0.0292743*edge(200.5n) +0.025954*edge(250.5n) +0.032675*edge(300.5n)
+ +0.019384*edge(350.5n) +0.02175*edge(400.5n) +0.024404*edge(450.5n)
+ +0.027381*edge(500.5n) +0.030723*edge(550.5n) +0.034471*edge(600.5n)
+ +0.038677*edge(650.5n) +0.043396*edge(700.5n) +0.048692*edge(750.5n)
+ +0.054633*edge(800.5n) +0.0613*edge(850.5n) +0.068779*edge(900.5n) +0.077171*edge(950.5n)
+ +0.086587*edge(1000.5n) +0.792436*edge(1050.5n) -1.56865*edge(1100.5n)
bsource emf 0 v = v(amp)*sin(12.566370614359172e9*time)
rsource emf RFIN 50

* trapezoidal integration stalls on the cascode past the 1 dB point
.options method=gear

.control
set num_threads=1
save RFOUT amp v.xsup.vmvcc#branch xcore.e xcore.xbrb.eb col xcore.vb vmcol#branch vmcore#branch
+ SENSEA SENSEB
+ xcore.xbra.e1 xcore.xbra.e2 xcore.xbra.e3 xcore.xbra.e4 xcore.xbra.e5 xcore.xbra.e6 xcore.xbra.e7 xcore.xbra.e8 xcore.xbra.e9 xcore.xbra.e10 xcore.xbra.e11 xcore.xbra.e12 xcore.xbra.e13 xcore.xbra.e14 xcore.xbra.e15 xcore.xbra.e16 xcore.xbra.e17 xcore.xbra.e18 xcore.xbra.e19 xcore.xbra.e20 xcore.xbra.e21 xcore.xbra.e22 xcore.xbra.e23 xcore.xbra.e24
tran 10p 1200n 0 10p

* in-phase and quadrature parts of the output at 2.0 GHz
let vcos = v(RFOUT)*cos(12.566370614359172e9*time)
let vsin = v(RFOUT)*sin(12.566370614359172e9*time)
let vce_a = v(xcore.e) - v(xcore.xbra.e1)
let vce_b = v(xcore.e) - v(xcore.xbrb.eb)
let vcb = v(col) - v(xcore.vb)

* branch A emitter voltages, summed and at their highest
let va_sum = v(xcore.xbra.e1)
let va_max = v(xcore.xbra.e1)
foreach unit 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24
  let va_unit = v(xcore.xbra.e$unit)
  let va_sum = va_sum + va_unit
  let va_max = (va_max + va_unit + abs(va_max - va_unit))/2
end
meas tran cp_ra avg SENSEA from=30n to=50n
meas tran cp_rb avg SENSEB from=30n to=50n
let ra_ohm = cp_ra/0.6m
let rb_ohm = cp_rb/1.05m

* one table row a step, read over the last 20 ns of each 50 ns step
echo "pin_dbm pout_dbm vce_in_min_v vce_in_peak_v vcb_cas_peak_v vbcas_v icc_ma icol_ma icas_unit_peak_ma ia_ma ia_unit_peak_ma ib_ma icore_ma" > compress.table
let step = 0
while step < 21
  let t1 = step*50n + 30n
  let t2 = step*50n + 50n
  set from = "$&t1"
  set to = "$&t2"
  meas tran cp_ci integ vcos from=$from to=$to
  meas tran cp_si integ vsin from=$from to=$to
  meas tran cp_emf avg amp from=$from to=$to
  meas tran cp_amin min vce_a from=$from to=$to
  meas tran cp_bmin min vce_b from=$from to=$to
  meas tran cp_amax max vce_a from=$from to=$to
  meas tran cp_bmax max vce_b from=$from to=$to
  meas tran cp_vcb max vcb from=$from to=$to
  meas tran cp_vb avg xcore.vb from=$from to=$to
  meas tran cp_icc avg v.xsup.vmvcc#branch from=$from to=$to
  meas tran cp_icol avg vmcol#branch from=$from to=$to
  meas tran cp_icolmax max vmcol#branch from=$from to=$to
  meas tran cp_va avg va_sum from=$from to=$to
  meas tran cp_vamax max va_max from=$from to=$to
  meas tran cp_veb avg xcore.xbrb.eb from=$from to=$to
  meas tran cp_icore avg vmcore#branch from=$from to=$to
  let amplitude = sqrt(cp_ci^2 + cp_si^2)*2/20n
  let pout = 10*log10(amplitude^2/100/1m)
  let pin = 20*log10(cp_emf) + 3.9794001
  let vmin = min(cp_amin, cp_bmin)
  let vmax = max(cp_amax, cp_bmax)
  let icc_ma = cp_icc*1e3
  let icol_ma = cp_icol*1e3
  let icas_ma = cp_icolmax/ncas*1e3
  let ia_ma = cp_va/ra_ohm*1e3
  let ia_unit_ma = cp_vamax/ra_ohm*1e3
  let ib_ma = cp_veb/rb_ohm*1e3
  let icore_ma = cp_icore*1e3
  echo "$&pin $&pout $&vmin $&vmax $&cp_vcb $&cp_vb $&icc_ma $&icol_ma $&icas_ma $&ia_ma $&ia_unit_ma $&ib_ma $&icore_ma" >> compress.table
  echo "compress: $&pin dBm available, $&pout dBm out, $&icc_ma mA from VCC"
  let step = step + 1
end

* overdrive at +8 dBm available, then back to small signal
* The gain 50 ns after the drive returns is compared with the first step's,
* at the same drive.
meas tran od_vcb max vcb from=1051n to=1100n
let vce_cas = v(col) - v(xcore.e)
meas tran od_vce max vce_cas from=1051n to=1100n
meas tran od_vcemax_1db max vce_cas from=30n to=1050n
meas tran od_icolmax max vmcol#branch from=1051n to=1100n
meas tran od_vb avg xcore.vb from=1080n to=1100n
meas tran ss_ci integ vcos from=30n to=50n
meas tran ss_si integ vsin from=30n to=50n
meas tran rc_ci integ vcos from=1151n to=1171n
meas tran rc_si integ vsin from=1151n to=1171n
meas tran ss_vb avg xcore.vb from=30n to=50n
let gain_before = 20*log10(sqrt(ss_ci^2 + ss_si^2))
let gain_after = 20*log10(sqrt(rc_ci^2 + rc_si^2))
let recovery_db = abs(gain_after - gain_before)
let vb_overdrive_shift_v = od_vb - ss_vb
let icas_unit_overdrive_ma = od_icolmax/ncas*1e3
echo "vcb_overdrive_v = $&od_vcb"
echo "vce_cas_overdrive_v = $&od_vce"
echo "vce_cas_sweep_peak_v = $&od_vcemax_1db"
echo "recovery_db = $&recovery_db"
echo "vb_overdrive_shift_v = $&vb_overdrive_shift_v"
echo "icas_unit_overdrive_peak_ma = $&icas_unit_overdrive_ma"
.endc
.end
