Alotone cascode base regulator loop gain in the complete amplifier

.include ../cells/alotone_core.sp
.include ../cells/alotone_networks.sp
.include harness.sp

* supplies at their final values, amplifier between 50 ohm terminations
xsup VCC IREFA IREFB EN 0 supplies ramp=0
xcore IN COL TRAP VCC 0 IREFA IREFB EN 0 0 0 0 alotone_core
xnet RFIN RFOUT VCC 0 IN COL TRAP alotone_networks
rsource RFIN 0 50
rload RFOUT 0 50

* test current into the cascode base
itest 0 xcore.vb dc 0 ac 1

* loop null
* Every path round the regulator passes through the shunt devices' base, so
* holding that base to their emitters at AC stops every loop without moving
* the operating point. The capacitor is switched in by alter for the second run.
cnull xcore.xcasbias.drive xcore.foot 1e-18

* operating point guess
* On the extracted core at ss_cold the operating point fails after gmin and
* source stepping unless VB starts near its setpoint (0.834 VCC).
.nodeset v(xcore.vb)={0.834*vdd}

.control
set num_threads=1
save xcore.vb
op

* impedance at VB with the loop closed, then nulled
* The test current is 1 A, so the voltage at VB reads in ohms.
ac dec 100 1meg 20g
let zclosed = v(xcore.vb)
meas ac zvb_1m_ohm find vm(xcore.vb) at=1e6
meas ac zvb_20m_ohm find vm(xcore.vb) at=20e6
meas ac zvb_2g_ohm find vm(xcore.vb) at=2e9
meas ac zvb_4g_ohm find vm(xcore.vb) at=4e9
alter cnull c=1
ac dec 100 1meg 20g
let znull = v(xcore.vb)

* loop gain from Blackman's formula, Zclosed = Znull/(1 + T)
* The shorted-port return ratio is zero, because the shunt devices deliver
* their current into VB itself.
let loop = ac2.znull/ac1.zclosed - 1
let gain = mag(loop)
let phase = 180/pi*cph(loop)

* phase margin at the worst unity-gain crossing
let count = 0
let margin = 1000
let crossing = 0
let index = 1
while index < length(gain)
  if (gain[index - 1] - 1)*(gain[index] - 1) <= 0
    let share = (1 - gain[index - 1])/(gain[index] - gain[index - 1])
    let candidate = 180 + phase[index - 1] + share*(phase[index] - phase[index - 1])
    if candidate < margin
      let margin = candidate
      let crossing = frequency[index - 1] + share*(frequency[index] - frequency[index - 1])
    end
    let count = count + 1
  end
  let index = index + 1
end
if count = 0
  echo "error: the regulator loop never crosses unity gain"
  quit 1
end
let fc_mhz = real(crossing)/1e6
let pm_deg = real(margin)
if pm_deg > 180
  echo "error: the regulator loop phase did not unwrap from the first point"
  quit 1
end

* low-frequency loop gain and the largest sensitivity
let dc_db = 20*log10(gain[0])
let sensitivity = 20*log10(1/mag(1 + loop))
let ms_db = vecmax(sensitivity)
let zclosed_1m = mag(ac1.zclosed[0])
echo "pm_deg = $&pm_deg"
echo "fc_mhz = $&fc_mhz"
echo "loop_dc_db = $&dc_db"
echo "ms_db = $&ms_db"
echo "zvb_1m_ohm = $&zclosed_1m"
.endc
.end
