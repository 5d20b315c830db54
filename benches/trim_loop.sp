Alotone trim driver loop gain in the complete amplifier

.include ../cells/alotone_core.sp
.include ../cells/alotone_networks.sp
.include harness.sp

* supplies at their final values, amplifier between 50 ohm terminations
* The TRIM pins start at code 0 and are set to code 15 by alter.
xsup VCC IREFA IREFB EN 0 supplies ramp=0
vtrim TRIM 0 dc 0
xcore IN COL TRAP VCC 0 IREFA IREFB EN TRIM TRIM TRIM TRIM alotone_core
xnet RFIN RFOUT VCC 0 IN COL TRAP alotone_networks
rsource RFIN 0 50
rload RFOUT 0 50

* test currents into the largest group's base nets
itestm 0 xcore.vbm8 dc 0 ac 0
itestd 0 xcore.vbd8 dc 0 ac 0

* loop nulls
* Every path round a driver's loop passes through its shunt device's base,
* so holding that base to the shared shunt return at AC stops the loop
* without moving the operating point.
cnullm xcore.xtrim.drm8 xcore.xtrim.shunt 1e-18
cnulld xcore.xtrim.drd8 xcore.xtrim.shunt 1e-18

* operating point guess
.nodeset v(xcore.vb)={0.834*vdd}

.control
set num_threads=1
save xcore.vbm8 xcore.vbd8 vcc
let margins = vector(4)
let crossings = vector(4)
let run = 0

* code 0, then code 15, each net in turn
op
let high = v(vcc)
set high = "$&high"
foreach code 0 15
  if $code = 15
    alter vtrim dc = $high
  end
  foreach side m d
    alter itest$side ac = 1
    op
    ac dec 100 1meg 20g
    let zclosed = v(xcore.vb{$side}8)
    set closed = $curplot
    alter cnull$side c = 1
    ac dec 100 1meg 20g
    let znull = v(xcore.vb{$side}8)
    alter cnull$side c = 1e-18
    alter itest$side ac = 0

    * loop gain from Blackman's formula, Zclosed = Znull/(1 + T)
    let loop = znull/{$closed}.zclosed - 1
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
      echo "error: the $side net's loop at code $code never crosses unity gain"
      quit 1
    end
    if margin > 180
      echo "error: the $side net's loop phase at code $code did not unwrap from the first point"
      quit 1
    end
    let pm = real(margin)
    let fc = real(crossing)/1e6
    let dc = 20*log10(gain[0])
    echo "pm_{$side}8_code{$code}_deg = $&pm"
    echo "fc_{$side}8_code{$code}_mhz = $&fc"
    echo "loop_dc_{$side}8_code{$code}_db = $&dc"
    let margins[run] = pm
    let run = run + 1
  end
end

* worst margin of the four loops
let pm_deg = vecmin(margins)
echo "pm_deg = $&pm_deg"
.endc
.end
