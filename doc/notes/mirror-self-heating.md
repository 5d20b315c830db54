# Branch currents against the mirror ratios

Each bias cell sets its branch current by mirror ratio: branch A runs at 12 times IREFA and branch B at 7 times IREFB. The quiescent bench prints both branch currents against those ratios, measured after settling (500 to 600 ns of the power-up transient). Each branch current is the emitter current taken from the voltage across its own degeneration (the 24 ballasts of branch A, RB of branch B), divided by the resistance of a bench replica of the same rsil at the same corner, so the figures also work on an extracted core. The reference currents are the currents into the IREFA and IREFB pins.

## Failure

bias_a first delivered 13.3 mA at tt instead of 14.4 mA, and 10.1 mA instead of 11.2 mA at the cold corners. With the kit's self-heating switched off it delivered 14.5 mA.

## Cause

In a beta-helper mirror the reference units sit at two Vbe of Vce (about 1.65 V), while the branch units sit under the cascode at about 0.62 V. At the same current the references dissipate about 2.7 times more and run about 7 K hotter, so they need less Vbe and the branch copies less current.

## Fix

A diode-connected npn13G2 between the reference node and the reference collectors takes the references' Vce down to one Vbe. A cascode on the cascode's base voltage matched better (within 1 % at tt), but with EN low that base rises to VCC and forward-biases the cascode's base-collector junction into the clamped reference node (1.3 mA from VCC).

## Result

The diode removed the cold shortfall, but the branches now run above their ratios, most at ss_hot, where the earlier claim of −2.5 % at every corner does not hold. The figures below are from `signoff sim signoff/alotone.toml quiescent --corner tt,ss_cold,ss_hot,ff_cold` on commit 1870504, on the extracted core.

| Corner | IREFA | Branch A | A against 12 × IREFA | IREFB | Branch B | B against 7 × IREFB |
|---|---|---|---|---|---|---|
| tt | 1.202 mA | 14.71 mA | +2.0 % | 0.1501 mA | 1.096 mA | +4.3 % |
| ss_cold | 0.933 mA | 11.21 mA | +0.1 % | 0.1161 mA | 0.842 mA | +3.5 % |
| ss_hot | 1.429 mA | 18.13 mA | +5.8 % | 0.1736 mA | 1.322 mA | +8.8 % |
| ff_cold | 0.940 mA | 11.24 mA | −0.3 % | 0.1224 mA | 0.873 mA | +1.9 % |

The branch figures are emitter currents. On the schematic of commit 3a41f2e, zero-volt sources in the collectors of both branches, in scratch copies of the tt and ss_hot run folders, read collector currents 0.1 to 0.4 % lower. Branch B runs about 2 % further above its ratio on the extraction than on that schematic (+2.4 % at tt there), because RB and rr are drawn smaller by the metal in their paths (doc/layout.md) and the extraction carries no wire resistance. RB loses 15 % of its value that way and rr 2 %. The excess grows with temperature and current in both branches, so the ratio between the branches moves by at most 3 % (ss_hot). The sweep in doc/bias_ratio.md shows that IM3 at tt moves by less than 0.4 dB over a 20 % change of that ratio. The cause of the excess has not been traced further.
