* Alotone trim pin drivers

* CMOS levels for TRIM0 to TRIM3, 0 or {vdd} behind 1 kohm as the EN driver.
* The pins hold code until tchange, step to next with 1 ns edges, and return
* to code at tback. The defaults hold code for a second, longer than any
* transient here. The zero-volt sources measure the current into each pin.
.subckt trim_pins TRIM0 TRIM1 TRIM2 TRIM3 GND code=0 next=0 tchange=1 tback=2

* bit levels
.param from0 = {vdd*(floor(code)-2*floor(code/2))}
.param from1 = {vdd*(floor(code/2)-2*floor(code/4))}
.param from2 = {vdd*(floor(code/4)-2*floor(code/8))}
.param from3 = {vdd*(floor(code/8)-2*floor(code/16))}
.param to0 = {vdd*(floor(next)-2*floor(next/2))}
.param to1 = {vdd*(floor(next/2)-2*floor(next/4))}
.param to2 = {vdd*(floor(next/4)-2*floor(next/8))}
.param to3 = {vdd*(floor(next/8)-2*floor(next/16))}

* drivers
vbit0 drive0 GND pwl(0 {from0} {tchange} {from0} {tchange+1n} {to0} {tback} {to0} {tback+1n} {from0})
rbit0 drive0 pin0 1k
vmtrim0 pin0 TRIM0 0
vbit1 drive1 GND pwl(0 {from1} {tchange} {from1} {tchange+1n} {to1} {tback} {to1} {tback+1n} {from1})
rbit1 drive1 pin1 1k
vmtrim1 pin1 TRIM1 0
vbit2 drive2 GND pwl(0 {from2} {tchange} {from2} {tchange+1n} {to2} {tback} {to2} {tback+1n} {from2})
rbit2 drive2 pin2 1k
vmtrim2 pin2 TRIM2 0
vbit3 drive3 GND pwl(0 {from3} {tchange} {from3} {tchange+1n} {to3} {tback} {to3} {tback+1n} {from3})
rbit3 drive3 pin3 1k
vmtrim3 pin3 TRIM3 0

.ends trim_pins
