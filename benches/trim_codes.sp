Alotone gain trim at every code
.include ../cells/alotone_core.sp
.include ../cells/alotone_networks.sp
.include harness.sp

.param code=0
xsup VCC IREFA IREFB EN 0 supplies ramp=0

* TRIM pins at the code's CMOS levels
* The pins are driven straight from their sources. Behind trim_pins' 1 kohm
* the operating points of codes 0, 2, 4, 6 and 8 at tt failed with KLU.
vtrim0 TRIM0 0 dc {vdd*(floor(code)-2*floor(code/2))}
vtrim1 TRIM1 0 dc {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2 TRIM2 0 dc {vdd*(floor(code/4)-2*floor(code/8))}
vtrim3 TRIM3 0 dc {vdd*(floor(code/8)-2*floor(code/16))}

xcore IN COL TRAP VCC 0 IREFA IREFB EN TRIM0 TRIM1 TRIM2 TRIM3 alotone_core
xnet RFIN RFOUT VCC 0 IN COL TRAP alotone_networks
vp1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
vp2 RFOUT 0 dc 0 ac 0 portnum 2 z0 50

* operating point guess
* On the extracted core at ss_cold the operating point fails after gmin and
* source stepping unless VB starts near its setpoint (0.834 VCC).
.nodeset v(xcore.vb)={0.834*vdd}

.control
set num_threads=1

* Figures are kept in the const plot and printed after the last analysis,
* because ngspice's notes on stderr can land inside a buffered stdout line
* when both go to one log.
let s21_db_all = vector(16)
let s21_deg_all = vector(16)
let s11_db_all = vector(16)
let k_min_all = vector(2)
let delta_max_all = vector(2)

* gain, phase and match at 2.0 GHz, every code
foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $step
  reset
  sp lin 3 1.99g 2.01g
  let s21_db = db(s_2_1[1])
  let s21_deg = 180/pi*ph(s_2_1[1])
  let s11_db = db(s_1_1[1])
  set s21_db = "$&s21_db"
  set s21_deg = "$&s21_deg"
  set s11_db = "$&s11_db"
  setplot const
  let s21_db_all[$step] = $s21_db
  let s21_deg_all[$step] = $s21_deg
  let s11_db_all[$step] = $s11_db
  destroy all
end

* Rollett factor and determinant from 0.1 to 10 GHz, lowest and highest code
foreach step 0 15
  alterparam code = $step
  reset
  sp dec 100 0.1g 10g
  let delta = mag(s_1_1*s_2_2 - s_1_2*s_2_1)
  let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + delta^2)/(2*mag(s_1_2*s_2_1))
  let k_min = vecmin(k)
  let delta_max = vecmax(delta)
  set k_min = "$&k_min"
  set delta_max = "$&delta_max"
  setplot const
  let index = $step/15
  let k_min_all[index] = $k_min
  let delta_max_all[index] = $delta_max
  destroy all
end

* figures
foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let value = s21_db_all[$step]
  echo "s21_code{$step}_db = $&value"
  let value = s21_deg_all[$step]
  echo "s21_code{$step}_deg = $&value"
  let value = s11_db_all[$step]
  echo "s11_code{$step}_db = $&value"
end
foreach step 0 15
  let value = k_min_all[$step/15]
  echo "k_min_code{$step} = $&value"
  let value = delta_max_all[$step/15]
  echo "delta_max_code{$step} = $&value"
end
.endc
.end
