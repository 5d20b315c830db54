# Input match over the corners

The input network is a series Lser from the blocking capacitor to IN and a shunt Lsh from IN to ground, with Rstab at IN for stability. Lsh also takes up the trap's capacitive reactance at 2 GHz. The stretch row `s11_stretch` asks for S11 of at most −10 dB at 2.0 GHz at every corner. Every figure below is from the sparam bench on the schematic with estimated wire loads.

## Failure

With Lser = 3.2 nH and Lsh = 2.1 nH, S11 was −14.9 dB at tt but −9.86 dB at ff_cold (`signoff run` of commit 4e7690f). With the trap inductor's loss raised to Q 12 at 4 GHz (1.466 Ω), it came to −10.21 dB at ff_cold, −15.8 dB at tt, −27.3 dB at ss_cold and −34.4 dB at ss_hot (`signoff sim signoff/alotone.toml sparam --corner CORNER` on commit 5421f04). The match was centred on the ss corners and only just met at ff_cold.

## Cause

At ff_cold the cap_cmim corner shrinks the trap capacitor and the devices' input capacitance, so IN moves away from the point that Lser and Lsh were sized for at tt. Neither inductor had been chosen with the corners in view.

## Attempts

Each row is a scratch run of the four sparam run folders of commit 5421f04 with the inductors edited, each inductor keeping R = 2πfL/12 at 2 GHz.

| Lser | Lsh | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| 3.2 nH | 2.1 nH | −15.8 dB | −27.3 dB | −34.4 dB | −10.2 dB |
| 3.0 nH | 2.1 nH | −16.3 dB | −23.4 dB | −27.2 dB | −10.6 dB |
| 2.6 nH | 2.1 nH | −16.9 dB | −18.6 dB | −20.5 dB | −11.6 dB |
| 3.2 nH | 2.2 nH | −18.5 dB | −22.1 dB | −23.4 dB | −11.5 dB |
| 3.0 nH | 2.3 nH | −20.4 dB | −16.9 dB | −17.7 dB | −13.2 dB |
| 3.2 nH | 2.4 nH | −22.7 dB | −15.8 dB | −16.3 dB | −14.2 dB |
| 3.4 nH | 2.4 nH | −24.8 dB | −16.7 dB | −17.0 dB | −13.8 dB |
| 3.0 nH | 2.5 nH | −19.5 dB | −13.3 dB | −13.8 dB | −15.9 dB |
| 3.4 nH | 2.5 nH | −24.9 dB | −14.7 dB | −14.9 dB | −15.4 dB |

A larger Lsh moves the match towards ff_cold and a smaller Lser away from it. The last row has the best worst case.

## Fix

Lser is 3.4 nH (3.561 Ω) and Lsh 2.5 nH (2.618 Ω). The runs below are `signoff sim signoff/alotone.toml BENCH --corner CORNER` on commit 3a41f2e.

| Corner | S11 | S21 | Trap, greatest abs(Z) | Least K | Greatest abs(Δ) | IM3 |
|---|---|---|---|---|---|---|
| tt | −24.9 dB | 18.90 dB | 1.54 Ω | 18.5 | 0.972 | IM3_TT |
| ss_cold | −14.7 dB | 17.75 dB | 2.42 Ω | 19.0 | 0.967 | IM3_SS_COLD |
| ss_hot | −15.0 dB | 17.06 dB | 2.43 Ω | 21.6 | 0.967 | IM3_SS_HOT |
| ff_cold | −15.4 dB | 20.37 dB | 2.51 Ω | 14.9 | 0.977 | IM3_FF_COLD |

S21 falls by at most 0.16 dB against the 2.1 nH and 3.2 nH network, and K, abs(Δ) and the trap hold their rows.
