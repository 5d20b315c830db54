# Branch B degeneration on the extracted core

RB is the shared emitter resistor of branch B's 14 units, with CB across it. The split in doc/split.md gave it 1.63 Ω, branch A's ballast over 14, so that both branches carry the same share of re and rsil.

## Failure

On the schematic with estimated wire loads (commit 4e7690f) IM3 at tt was −53.6 dBc and OIP3 +23.8 dBm, which met the OIP3 stretch row (at least +23 dBm at tt). After the repairs of the input network and the trap inductor's loss, and with the core drawn and RB reduced by its metal to 1.25 Ω, the extracted core gave −49.3 dBc and +21.6 dBm at tt and −45.3 dBc at ss_cold (`signoff sim signoff/alotone.toml twotone compress bias_loop --corner tt` on commit 335a660, and the scratch runs of doc/notes/input-match-s11.md).

| Netlist at tt | RB | IM3 | OIP3 |
|---|---|---|---|
| Schematic, commit d076086, earlier input network, estimated wire loads | 1.63 Ω | −53.6 dBc | +23.8 dBm |
| Schematic, repairs merged, no wire loads | 1.63 Ω | −51.8 dBc | +22.9 dBm |
| Schematic, repairs merged, no wire loads | 1.25 Ω | −50.7 dBc | +22.3 dBm |
| Extraction, input network of commit 335a660 | 1.25 Ω | −49.3 dBc | +21.6 dBm |

The schematic rows are scratch runs of `signoff sim ... twotone --corner tt --schematic`.

## Attempts

1. Branch ratio. `make bias-ratio` on commit 0a2e354 (extracted core, RB 1.25 Ω) moved IREFB from 0.8 to 1.2 of nominal. IM3 at tt went from −48.6 to −49.0 dBc and OIP3 from +21.3 to +21.5 dBm.
2. Input network. Five pairs of Lser and Lsh on the extracted core (doc/notes/input-match-s11.md) gave OIP3 from +21.5 to +21.8 dBm at tt.
3. Phase trim and trap. Scratch runs on the schematic with RB at 1.25 Ω: CB of 8.1 pF and 13.5 pF gave −50.6 and −50.7 dBc against −50.7 dBc, the trap inductor at Q 24 gave −50.4 dBc, and the trap at half its inductance with twice CT gave −49.8 dBc.
4. RB. Scratch copies of commit 335a660 with RB and rr drawn at the widths that give the values below with their metal included, so the extraction sees what the silicon would. rr was kept at 7 times RB. Runs are `signoff sim signoff/alotone.toml twotone --corner ...` on each copy.

| RB with metal | IM3 tt | IM3 ss_cold | IM3 ss_hot | IM3 ff_cold | OIP3 tt |
|---|---|---|---|---|---|
| 1.63 Ω | −50.6 dBc | | | | +22.3 dBm |
| 2.4 Ω | −53.1 dBc | | | | +23.6 dBm |
| 2.8 Ω | −54.3 dBc | −48.0 dBc | −51.8 dBc | −53.9 dBc | +24.1 dBm |
| 3.2 Ω | −55.4 dBc | −48.3 dBc | −52.3 dBc | −55.3 dBc | +24.7 dBm |
| 4.0 Ω | −57.2 dBc | −48.8 dBc | −53.1 dBc | −57.9 dBc | +25.6 dBm |
| 5.0 Ω | −58.8 dBc | −48.9 dBc | −53.7 dBc | −59.5 dBc | +26.4 dBm |
| 6.5 Ω | −59.7 dBc | −48.6 dBc | −53.9 dBc | −58.7 dBc | +26.9 dBm |
| 8.5 Ω | −58.3 dBc | −47.4 dBc | −53.7 dBc | −55.9 dBc | +26.1 dBm |

## Cause

CB holds branch B's emitter near ground at 2 GHz, so RB acts mainly at the tone spacing and at DC. The likely mechanism is that RB there sets how much of branch B's second-order product at 20 MHz returns to its base, and with it the share of branch B's third-order term that comes from second-order interaction. No run has isolated that mechanism. What the runs do show is that the split's RB, sized for equal degeneration of the fundamental, is not the optimum once the trap, the input network and the drawn core's capacitances are in place, and that the worst corner, ss_cold, is flat from 4 to 6.5 Ω.

## Fix

RB is 5.07 Ω with its metal: 4.30 Ω of rsil (7.57 × 3.37 µm) and 0.77 Ω counted in its path (doc/layout.md). rr is 34.83 Ω of rsil, 35.49 Ω with its 0.66 Ω of metal, so branch B still runs at 7 times IREFB. The figures of the closing sign-off run are in the README.
