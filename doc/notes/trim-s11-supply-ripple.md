# S11 moving with the trim code

## Failure

On the extracted core at tt, `signoff sim signoff/alotone.toml trim --corner tt --samples 0 -j 1` gave an S11 change of 0.64 dB over the 16 codes (−24.68 dB at code 0 to −25.32 dB at code 15), against the row `trim_s11_change` at most 0.5 dB. The schematic gave 0.12 dB at tt, and the extraction gave 0.09, 0.03 and 0.17 dB at ss_cold, ss_hot and ff_cold.

## Cause

S11 moved in equal steps of about 0.04 dB a code, so the cause grows with the steered current. The reflection itself moved by only 0.0043 (0.0486 − j0.0324 at code 0 to 0.0457 − j0.0292 at code 15), but at a match this deep that is 0.64 dB. Scratch copies of the extracted deck at codes 0 and 15 (ngspice on the netlist that signoff wrote) traced it:

| Change to the extracted deck | S11 change, codes 0 to 15 |
|---|---|
| none | 0.64 dB |
| every extracted coupling capacitor removed | 0.11 dB (S11 −16.2 dB, so a change of the same size in the reflection) |
| the extracted couplings from VCC to other nets removed | 0.47 dB |
| 1 µF from the core's VCC node to ground | 0.04 dB |
| 45 pF from the core's VCC node to ground | 0.31 dB |

So the path runs through the supply: the trim steers up to 15 of 28 units' signal current into VCC, and the bond wire and the decoupling leave a ripple on the core's VCC node that grows with the code. On the schematic, moving the two beta helpers' collectors (bias A and bias B) to an ideal quiet rail took the change in the reflection from 0.0031 to 0.0004, and moving the regulator and the trim drivers did nothing. The ripple reaches the helpers' bases through their base-collector capacitance, into the 0.5 kΩ (bias A's Rz) and 1.6 kΩ (bias B's base resistor) behind them, and the helpers pass it to the bias lines and the input.

## Fix

The helpers' collectors take VCC through an RC low-pass in `cells/alotone_core.sp`: rppd 4 × 1.6 µm (121 Ω at tt, 132 Ω at ss_cold) and cap_cmim 36 × 36 µm (1.95 pF), a corner near 0.7 GHz. In the extracted scratch deck, 100 Ω with 2 pF, 200 Ω with 2 pF, 150 Ω with 3 pF and 50 Ω with 4 pF all gave 0.23 to 0.26 dB, so the rest comes from the extracted couplings elsewhere. The lowest resistance was kept for the helpers' headroom: in a schematic transient at ss_cold, the filtered rail stays within 0.12 V of the helper A base up to 1.0 V of source EMF, past the 1 dB point.

On the drawn core, `signoff sim signoff/alotone.toml trim --corner tt --samples 0 -j 1` now gives 0.23 dB (−24.67 to −24.90 dB), and the least K at code 0 rose from 14.2 to 31.0.

The layout places the resistor at the end of the bias row with its VCC head carried off on its full Metal2 width, because the current-density check bounds a resistor on VCC by the core's supply current. The capacitor stands at the end of the bias capacitor row, and VCCH has its own 1 µm trunk in the channel.
