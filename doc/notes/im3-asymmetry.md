# Lower and upper IM3 products

On the extracted core the lower product (1.97 GHz) is the worse one at every corner: −57.0 against −65.7 dBc at tt, and −48.8 against −52.0 dBc at ss_cold. The rows hold the worse product, so the lower one sets the margin and the upper one is of no help.

## Cause

A memoryless stage gives both products the same level. They differ only where a second-order product is fed back into the third order through an impedance that is reactive at the frequency of that product, because the lower product sees that impedance at the tone spacing as Z(Δf) and the upper one as its conjugate. To find which terminations matter, each was made a near short at its own frequency, leaving the rest of the circuit alone: a series 1 µH, 63.3 pF and 0.5 Ω to ground for 20 MHz, which is above 12 kΩ at 2 GHz, and a series 1 nH, 1.583 pF and 0.3 Ω for 4 GHz.

| Termination shorted | tt, lower / upper (dBc) | ss_cold, lower / upper (dBc) |
|---|---|---|
| none | −57.0 / −65.7 | −48.8 / −52.0 |
| both RF bases at 20 MHz | −45.4 / −42.2 | not run |
| branch A's base at 20 MHz | −49.9 / −53.5 | −49.6 / −46.6 |
| branch B's base at 20 MHz | −46.3 / −44.3 | −44.1 / −39.1 |
| both reference pins (IREFA, IREFB) at 20 MHz | −39.0 / −40.4 | −34.8 / −36.5 |
| the cascode emitter E at 20 MHz | −57.0 / −65.5 | not run |
| the cascode base VB at 20 MHz | −57.0 / −65.8 | not run |
| the collector COL at 4 GHz | −57.5 / −65.6 | not run |
| the input node IN at 4 GHz | −49.3 / −50.7 | the level correction failed |

The asymmetry is set by the bias lines at the tone spacing and by the input node at the second harmonic. The helper loops of both bias cells present an impedance that rises inductively with frequency, so at 20 MHz it carries a reactive part, and the trap leaves about 1.5 Ω and some reactance at 4 GHz. The cascode's emitter and base, and the collector's harmonic termination, do not take part.

Note that the cancellation was tuned with these terminations in place. Every short that moved the asymmetry also made the worse product 7 to 18 dB worse, because branch B's third-order term balances branch A's together with the second-order terms that return through the bias lines and the trap. A better baseband or second-harmonic short is therefore no fix by itself: the split would have to be set again around it.

## CB

Branch B's phase trim CB rotates branch B's emitter impedance at 2 GHz, so it moves the third-order balance but not the baseband terms. On the same core the upper product at ss_cold improved from −48.7 to −56.8 dBc as CB rose from 2.7 to 21.6 pF, while the lower one stayed between −46.7 and −49.4 dBc (doc/split.md, section On the drawn core). CB of 16.2 pF gave the best worse product at ss_cold, −49.35 dBc against −48.8 dBc at 10.8 pF, and was kept. No change tried here brought the worse product at ss_cold to −52 dBc without losing a row.

## Runs

Every figure above comes from `signoff sim signoff/alotone.toml twotone --corner CORNER --samples 0` on scratch copies of commit 630528a (the extracted core with 20 cascode units and the 68/305 Ω divider, before the tape-out repairs), each with the named elements added to `benches/twotone.sp` beside `rload`. The copies are not kept.

## On the repaired core

After the tape-out repairs (28 cascode units, the VB shunt regulator, the collector lanes, the ties and CB at 16.2 pF) the lower product is still the worse one at every corner. In `signoff run signoff/alotone.toml` within `make check` on a clean clone of commit fcc598f the two-tone bench gave:

| Corner | Lower (dBc) | Upper (dBc) | Difference |
|---|---|---|---|
| tt | −55.72 | −62.68 | 6.96 dB |
| ss_cold | −49.14 | −54.35 | 5.21 dB |
| ss_hot | −52.29 | −58.27 | 5.98 dB |
| ff_cold | −56.45 | −61.38 | 4.93 dB |

The worse product at ss_cold moved from −48.8 to −49.14 dBc, short of the −52 dBc aimed at. The experiments above were not repeated on the repaired core.
