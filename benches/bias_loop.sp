Alotone bias loop gain in the complete amplifier

.include ../cells/alotone_core.sp
.include ../cells/alotone_networks.sp
.include harness.sp

* supplies at their final values, amplifier between 50 ohm terminations
xsup VCC IREFA IREFB EN 0 supplies ramp=0
xcore IN COL TRAP VCC 0 IREFA IREFB EN 0 0 0 0 alotone_core
xnet RFIN RFOUT VCC 0 IN COL TRAP alotone_networks
rsource RFIN 0 50
rload RFOUT 0 50

* test currents into the reference pins
itesta 0 IREFA dc 0 ac 0
itestb 0 IREFB dc 0 ac 0

* loop nulls
* A large capacitor from each cell's reference bases to ground holds them at AC
* ground, which sets the mirror's transconductance to zero without moving the
* operating point. It is switched in by alter for the second pair of runs.
* It also grounds the helper's emitter through rf, so the nulled impedance is
* not that of the broken loop, and the ratio reads more margin than the return
* ratio at the helper's base gives.
cnulla xcore.xbiasa.br 0 1e-18
cnullb xcore.xbiasb.br 0 1e-18

* operating point guess
* On the extracted core at ss_cold the operating point fails after gmin and
* source stepping unless VB starts near its setpoint (0.834 VCC).
.nodeset v(xcore.vb)={0.834*vdd}

.control
set num_threads=1
save IREFA IREFB
op

* impedance at each reference pin with the loops closed
alter itesta acmag=1
ac dec 100 10meg 20g
let zclosed_a = v(IREFA)
alter itesta acmag=0
alter itestb acmag=1
ac dec 100 10meg 20g
let zclosed_b = v(IREFB)

* the same with the mirrors nulled
alter cnulla c=1
alter cnullb c=1
alter itestb acmag=0
alter itesta acmag=1
ac dec 100 10meg 20g
let znull_a = v(IREFA)
alter itesta acmag=0
alter itestb acmag=1
ac dec 100 10meg 20g
let znull_b = v(IREFB)

* loop gain from Blackman's formula, Zclosed = Znull/(1 + T)
* The shorted-port return ratio is zero, because the loop runs through the
* reference node itself.
let loop_a = ac3.znull_a/ac1.zclosed_a - 1
let loop_b = znull_b/ac2.zclosed_b - 1

* phase margin at the worst unity-gain crossing, and the largest sensitivity
foreach cell a b
  let loop = loop_{$cell}
  let gain = mag(loop)
  let phase = 180/pi*cph(loop)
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
    echo "error: loop $cell never crosses unity gain"
    quit 1
  end
  let fc_mhz = real(crossing)/1e6
  let pm_deg = real(margin)
  if pm_deg > 180
    echo "error: loop $cell phase did not unwrap from the first point"
    quit 1
  end
  let sensitivity = 20*log10(1/mag(1 + loop))
  let ms_db = vecmax(sensitivity)
  meas ac loopgain_{$cell}_20m find gain at=20e6
  echo "pm_{$cell}_deg = $&pm_deg"
  echo "fc_{$cell}_mhz = $&fc_mhz"
  echo "ms_{$cell}_db = $&ms_db"
end
.endc
.end
