# Current density of the drawn VB regulator

## Failure

The first drawing of the regulator gave five violations in `layout/density.py` with trial currents of 2 mA for `icore_ma` and 5.3 mA for `ib_ma`. Three were in the sense divider r1, drawn as five rppd segments of 9.55 µm: the 0.24 µm Metal2 joins carried 0.81 mA against 0.6 mA, and the two-cut Via1 heads of the first segment 0.81 mA against 0.8 mA. One was branch B's collector join to E (Metal1, 2 µm, at x 289 µm, y 147 µm), which carried 2.45 mA against 2.0 mA. The check also put the whole 2 mA through the 2.4 µm Metal1 collector stub of each shunt unit, 0.83 of its limit.

## Cause

The check bounds the current of a resistor on the VB path by 2 V across its own body. Each segment is its own device in the GDS, so the first 9.55 µm segment from VB was bounded at 0.81 mA although r1 carries about 30 µA. Branch B's join was a 2 µm Metal1 and Metal2 bus, and the Metal1 half took more than its 2 mA.

## Fix

r1 is drawn as three segments of 15.92 µm, whose bound of 0.48 mA fits both the joins and the heads. Branch B's join is doubled on Metal1 to Metal4 over its whole length and sized for 8 mA. The shunt and foot collector stubs are 3.2 µm wide. The density bench then gave no violation at tt, ss_cold and ss_hot.

## Second failure

At ff_cold, branch B carries 7.4 mA at the 1 dB point. RB (rsil, 7.57 × 3.37 µm) has 22 contacts and 18 Via1 cuts in each head, good for 6.6 and 7.2 mA, so the check reported four violations there.

## Second fix

RB is drawn 10.5 × 5.14 µm, with 31 contacts and 25 Via1 cuts a head. Its stacks keep their 6.5 µm width, but the lower one moved and now holds 57 TopVia1 and 6 TopVia2 cuts instead of 59 and 7, so the wiring in series with RB is 0.79 Ω instead of 0.77 Ω. RB itself is 4.28 Ω (4.30 Ω before), which keeps branch B's emitter at 5.07 Ω. The density bench then gave no violation at any of the four corners on commit 60058ee.

## Third failure

With the gain trim's drivers the core draws 2.81 mA at the 1 dB point of ff_cold outside COL (`icore_ma`), against 2.38 mA at tt. `signoff sim signoff/alotone.toml density --corner ff_cold --samples 0 -j 1` on the drawn trim gave five violations: both heads of the regulator feed (rppd 3 × 5.3 µm, 8 contacts for 2.4 mA) and their Via1 clusters (7 cuts, 2.8 mA), and the 1.4 µm Metal2 VB track under the cascode row (2.8 mA). The check bounds the feed by the core's supply current, because 2 V across its 481 Ω would drive more.

## Third fix

The feed is drawn 4 × 7.15 µm, 481 Ω as before in the kit's model at tt, with its VCC head where it was and a Metal5 strap from its VB head to the VB bus. The VB track is 1.8 µm wide. DRC and LVS stay clean (`signoff run signoff/alotone_core.toml --only drc,lvs`).
