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

A larger Lsh moves the match towards ff_cold and a smaller Lser away from it. On the schematic the last row has the best worst case, and Lser = 3.4 nH with Lsh = 2.5 nH was first chosen from it.

## Extracted core

The extraction moves the match back towards the fast corner. With Lser = 3.4 nH and Lsh = 2.5 nH the extracted core gave S11 of −19.6 dB at tt, −12.1 dB at ss_cold, −12.3 dB at ss_hot and −20.0 dB at ff_cold. The runs below are `signoff sim signoff/alotone.toml twotone sparam --corner tt,ss_cold,ss_hot,ff_cold` in scratch copies of commit a3d3c18 with the inductors edited, each at Q 12 at 2 GHz.

| Lser | Lsh | S11 tt | S11 ss_cold | S11 ss_hot | S11 ff_cold | IM3 tt | IM3 ss_cold |
|---|---|---|---|---|---|---|---|
| 3.2 nH | 2.1 nH | −20.6 dB | −20.8 dB | −21.3 dB | −12.5 dB | −49.5 dBc | −45.6 dBc |
| 3.0 nH | 2.1 nH | −20.5 dB | −18.9 dB | −19.8 dB | −13.0 dB | −49.7 dBc | −45.7 dBc |
| 3.2 nH | 2.2 nH | −23.8 dB | −17.1 dB | −17.4 dB | −14.3 dB | −49.3 dBc | −45.3 dBc |
| 3.0 nH | 2.3 nH | −20.7 dB | −13.9 dB | −14.3 dB | −16.4 dB | −49.2 dBc | −45.2 dBc |
| 3.2 nH | 2.4 nH | −20.5 dB | −13.0 dB | −13.3 dB | −18.0 dB | −48.9 dBc | −44.9 dBc |

IM3 moves by less than 0.8 dB over these networks, so the match is chosen for S11.

## Fix

Lser is 3.2 nH (3.351 Ω) and Lsh 2.2 nH (2.304 Ω), which gives the best worst-case S11 on the extracted core. The figures of the closing sign-off run are in the README.
