Alotone output compression at 2.0 GHz
.include ../cells/alotone_core.sp
.include ../cells/alotone_networks.sp
.include harness.sp

xsup VCC IREFA IREFB EN 0 supplies ramp=0
xcore IN COL TRAP VCC 0 IREFA IREFB EN alotone_core
xnet RFIN RFOUT VCC 0 IN COL TRAP alotone_networks
rload RFOUT 0 50

* 2.0 GHz source stepped every 50 ns
* The EMF steps give -30 to +2 dBm available from 50 ohm, in 1 dB steps from -12 dBm.
vamp amp 0 pwl(0 0.02 50n 0.02 51n 0.0316979 100n 0.0316979 101n 0.0502377
+ 150n 0.0502377 151n 0.0709627 200n 0.0709627 201n 0.100237 250n 0.100237 251n 0.126191
+ 300n 0.126191 301n 0.158866 350n 0.158866 351n 0.17825 400n 0.17825 401n 0.2 450n 0.2
+ 451n 0.224404 500n 0.224404 501n 0.251785 550n 0.251785 551n 0.282508 600n 0.282508
+ 601n 0.316979 650n 0.316979 651n 0.355656 700n 0.355656 701n 0.399052 750n 0.399052
+ 751n 0.447744 800n 0.447744 801n 0.502377 850n 0.502377 851n 0.563677 900n 0.563677
+ 901n 0.632456 950n 0.632456 951n 0.709627 1000n 0.709627 1001n 0.796214 1050n 0.796214)
bsource emf 0 v = v(amp)*sin(12.566370614359172e9*time)
rsource emf RFIN 50

* trapezoidal integration stalls on the cascode past the 1 dB point
.options method=gear

.control
set num_threads=1
save RFOUT amp v.xsup.vmvcc#branch xcore.e xcore.xbra.e1 xcore.xbrb.eb col xcore.vb
tran 10p 1050n 0 10p

* in-phase and quadrature parts of the output at 2.0 GHz
let vcos = v(RFOUT)*cos(12.566370614359172e9*time)
let vsin = v(RFOUT)*sin(12.566370614359172e9*time)
let vce_a = v(xcore.e) - v(xcore.xbra.e1)
let vce_b = v(xcore.e) - v(xcore.xbrb.eb)
let vcb = v(col) - v(xcore.vb)

* one table row a step, read over the last 20 ns of each 50 ns step
echo "pin_dbm pout_dbm vce_in_min_v vce_in_peak_v vcb_cas_peak_v vbcas_v icc_ma" > compress.table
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
  let amplitude = sqrt(cp_ci^2 + cp_si^2)*2/20n
  let pout = 10*log10(amplitude^2/100/1m)
  let pin = 20*log10(cp_emf) + 3.9794001
  let vmin = min(cp_amin, cp_bmin)
  let vmax = max(cp_amax, cp_bmax)
  let icc_ma = cp_icc*1e3
  echo "$&pin $&pout $&vmin $&vmax $&cp_vcb $&cp_vb $&icc_ma" >> compress.table
  echo "compress: $&pin dBm available, $&pout dBm out, $&icc_ma mA from VCC"
  let step = step + 1
end
.endc
.end
