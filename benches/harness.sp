* Alotone bench supplies

* solver and integration
* KLU runs the two-tone bench on the extracted core 4.6 times faster than
* the default solver, with the same spectrum. The trapezoidal rule stalled at
* the enable inverter in the power-up transient of the extracted core (tt),
* so the benches integrate with Gear, which moved IM3 at tt by 0.04 dB.
.options klu method=gear

* Supply through a bond wire, PTAT references from the bias rail and EN, all
* rising together with 10 ns edges after a 1 ns delay. With ramp=0 they start
* at their final values, for operating points. The zero-volt sources measure
* the current into each pin.
.subckt supplies VCC IREFA IREFB EN GND enable=1 ramp=1 irefb=1

* supply and bond wire
vdd vsrc GND pwl(0 {vdd*(1-ramp)} 1n {vdd*(1-ramp)} 11n {vdd})
lbond vsrc vbond 1n
rbond vbond vccpin 0.2
vmvcc vccpin VCC 0

* reference rail
vrail rail GND pwl(0 {vbias*(1-ramp)} 1n {vbias*(1-ramp)} 11n {vbias})
vramp ramp GND pwl(0 {1-ramp} 1n {1-ramp} 11n 1)

* PTAT references
* 1.185 mA and 0.1325 mA at 27 C, scaled by absolute temperature. With the
* generator's 100 k to its rail the pins receive 1.2 mA and 0.15 mA at tt.
* irefb scales the branch B reference alone, for the bias-ratio sweep.
birefa rail refa i = 1.185m*(temper+273.15)/300.15*v(ramp)
rrefa rail refa 100k
crefa rail refa 0.5p
vmrefa refa IREFA 0
birefb rail refb i = {0.1325m*irefb}*(temper+273.15)/300.15*v(ramp)
rrefb rail refb 100k
crefb rail refb 0.5p
vmrefb refb IREFB 0

* enable driver
ven ensrc GND pwl(0 {enable*vdd*(1-ramp)} 1n {enable*vdd*(1-ramp)} 11n {enable*vdd})
ren ensrc enpin 1k
vmen enpin EN 0

.ends supplies
