# Bias loop margin and baseband impedance

## Failure

The first-cut bias cells had 25 to 40° of loop margin in the whole amplifier, 40 to 59 Ω at 20 MHz and 247 to 280 Ω at 2 GHz on the bias line, against at most 30 Ω and at least 300 Ω.

## Cause

CinA and the helper's output resistance form a pole at 35 to 70 MHz inside the loop, because Lsh grounds IN at those frequencies. A plain integrator at the reference node then crosses over with a slope of −2. The 20 MHz impedance needs a loop gain of 23 to 28 there, since the 85 µA helper limit is taken up mostly by branch A's base current at ss_hot, leaving the helper at 650 to 850 Ω of output resistance at tt and cold. The reference pair's transconductance is 20 mS, not 30 mS, because each unit has 28.5 Ω of its own emitter resistance.

## Attempts

| Attempt | Result | Why it fell short |
|---|---|---|
| Zero near 55 MHz and a 10 kΩ helper base resistor | 630 to 1050 Ω at 2 GHz, 64 to 75° | 57 to 71 Ω at 20 MHz, loop gain only 6 to 12 there |
| Cc of 6 pF with a 30 kΩ base resistor | 19 to 24° | the base resistor's inductive output adds a second pole |
| Filter capacitor returned to the reference node | 73 to 96 Ω at 20 MHz | the loop stops sensing the line above the filter corner |
| Weak reference filter from an optimizer | met the impedances | the reference bases saw 60 to 80 % of the RF and the class-AB rise fell to about 70 % |

## Fix

Rz with Cc places a zero at the CinA pole, the reference bases take the line through a 0.7 GHz low-pass that passes at most 37 % of the RF, the helpers are Nx = 4 (A) and Nx = 3 (B), and bias_b has a PTAT sink on its line that holds its helper near 350 Ω and closes a fast path around the integrator. The bias_loop bench, which takes the loop gain from Blackman's ratio of the reference pin's impedance with the loop running and with the mirror nulled, gave 46.9 to 49.5° for A and 50.5 to 53.5° for B over the corners, with crossovers of 160 to 330 MHz. A Middlebrook injection in a scratch copy of the cells read about 2° less. The bias_z bench gave at most 28.6 Ω at 20 MHz and at least 344 Ω at 2 and 4 GHz.

These are schematic figures. The extracted core first lost 2 to 6° of margin to wiring coupling between the bias cells, and its figures are in doc/notes/bias-loop-extracted.md.
