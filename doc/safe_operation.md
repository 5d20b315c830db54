# Safe operation of the devices

This page holds the npn13G2 devices of the core against the kit's ratings (SG13G2 Process Specification, Section 3.1): ICMAX 3.5 mA for a 0.07 × 0.9 µm emitter, BVceo 1.4 V minimum (1.6 V typical), BVcbo 3.8 V minimum and BVebo 1.0 V minimum. The specification's table of npn13G2 parameters gives ICMAX as a maximum with no measurement condition and no dependence on Vce. The current density of the wires and vias is on the layout guide (doc/layout.md, section Current density).

Every figure in the first three tables is from the closing `signoff run signoff/alotone.toml` in `make check` on a clean clone of commit fcc598f (SIGNOFF PASS), in which the compress and vb_loop benches ran on the extraction of the drawn core at every corner.

## Peak collector current at the 1 dB point

The compress bench meters the current into COL and divides its peak by the 28 cascode units, and it reads each branch A unit's current from its emitter voltage across a replica of its ballast. Both are read over the last 20 ns of each drive step and interpolated to the output 1 dB point.

| Figure (row, limit) | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Cascode unit peak (`cascode_unit_current`, at most 3.5 mA) | 3.00 mA | 2.45 mA | 2.60 mA | 3.37 mA |
| Branch A unit peak (`branch_a_unit_current`, at most 3.5 mA) | 2.74 mA | 2.18 mA | 2.40 mA | 3.23 mA |
| Current into COL, averaged | 31.46 mA | 25.73 mA | 29.32 mA | 34.96 mA |

No unit reaches ICMAX at the 1 dB point of any corner. The least margin is 4 % in the cascode at ff_cold, where 20 units reached about 4.4 mA before the repair. Branch B's 14 units carry at most 7.45 mA in all at the 1 dB point (ff_cold), 0.53 mA a unit on average, and are not held by a row.

## Overdrive

The compress bench follows its drive sweep with 50 ns at +8 dBm available and then returns to −30 dBm. It prints the figures below.

| Figure (row, limit) | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Cascode peak Vcb at +8 dBm (`overdrive_vcb`, below 3.5 V) | 1.88 V | 1.45 V | 1.49 V | 2.29 V |
| Gain 50 ns after the drive returns, change (`overdrive_recovery`, at most 0.1 dB) | 0.001 dB | 0.002 dB | 0.0004 dB | 0.007 dB |
| Cascode peak Vce in the sweep up to +2 dBm | 2.48 V | 2.23 V | 2.10 V | 2.82 V |
| Cascode peak Vce at +8 dBm | 2.63 V | 2.26 V | 2.11 V | 3.06 V |
| Cascode unit peak current at +8 dBm | 4.11 mA | 3.50 mA | 3.45 mA | 4.78 mA |
| Change of VB at +8 dBm against small signal | −54.2 mV | −10.4 mV | −41.5 mV | −35.8 mV |

At the overdrive a cascode unit passes ICMAX by up to 37 % (ff_cold) for as long as the overdrive lasts. The plan holds only Vcb and the recovery there, because no unit count that fits the split keeps 3.5 mA at +8 dBm (about 36 units would be needed). An overdrive of that size is a fault condition of the radio and not an operating point, so the datasheet rates continuous drive only up to the input 1 dB point (section Input drive). The kit data read here give no time for which a unit may run past ICMAX.

## Vce above BVceo

The cascode's Vce passes BVceo (1.4 V minimum) in the drive sweep of every corner, and reaches 2.82 V at ff_cold at +2 dBm available, beyond the 1 dB point. This is allowed only because its base is held at low impedance.

BVceo is the breakdown with the base open. Holes made by impact ionisation in the base-collector junction then have nowhere to go but the emitter, where they are multiplied by the transistor's gain, so the collector current runs away once (M − 1)·β reaches 1. When the base is held by a low impedance, those holes leave through the base as a reversed base current instead, and the breakdown moves towards BVcbo (3.8 V minimum), which the cascode's Vcb stays well under: at most 1.74 V at the 1 dB point (`vcb_cas_peak`, ff_cold) and 2.29 V at +8 dBm.

VB is held by the shunt regulator of `cells/cascode_bias.sp` and 19 pF of decoupling. The vb_loop bench of the closing run gives its impedance with the loop closed:

| VB impedance | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| at 1 MHz | 15.6 Ω | 17.8 Ω | 32.0 Ω | 7.7 Ω |
| at 20 MHz | 19.8 Ω | 26.0 Ω | 39.5 Ω | 9.5 Ω |
| at 2 GHz | 4.13 Ω | 3.76 Ω | 3.76 Ω | 4.57 Ω |
| at 4 GHz | 2.07 Ω | 1.88 Ω | 1.88 Ω | 2.29 Ω |
| Loop phase margin (`vb_loop_phase_margin`, at least 45°) | 68.3° | 74.3° | 79.7° | 59.8° |

The regulator can sink as well as source. Its two shunt units carry about 1.2 mA at rest, the part of the feed's current that the cascode bases do not take, so a reversed base current is taken up by a rise of the shunt current, up to the regulator loop's limit, with the decoupling taking the RF part. In the closing run VB fell at +8 dBm at every corner (table above), which means that the cascode bases still drew net current from VB there: avalanche did not reverse the average base current.

The base current itself was read in a scratch copy of commit fc1cccb with 0 V meters in series with the cascode bases and with the shunt collectors, by `signoff sim signoff/alotone.toml compress --corner CORNER --samples 0 -j 1 --schematic` (the schematic, because the meters are not in the drawn core). At ff_cold that transient stopped at 1074.6 ns with too small a timestep, so its overdrive figures cover 1051 to 1074 ns only. The published bench, without the meters, ran at every corner.

| Current (schematic, scratch) | tt | ff_cold |
|---|---|---|
| 28 cascode bases at rest | 22 µA | 5 µA |
| Shunt at rest | 1.24 mA | 1.50 mA |
| Bases at +2 dBm available, average | 1.23 mA | 0.90 mA |
| Bases at +2 dBm available, instantaneous | −58.8 to +25.1 mA | −92.2 to +44.2 mA |
| Shunt at +2 dBm available, average | 0.17 mA | 0.76 mA |
| Bases at +8 dBm available, average | 1.48 mA | 1.40 mA |
| Shunt at +8 dBm available, average and least | 9 µA and 0 | 0.33 mA and 0 |

The instantaneous base current swings both ways by tens of milliamps: that is the RF current of the junction capacitances and of the base-collector junctions, which conduct at the collector's trough, and the 19 pF of decoupling carries it. On average the bases draw current at every drive, so the regulator only ever sources. At +8 dBm the bases take nearly the whole feed current, the shunt runs dry at the RF troughs, and VB is held by the decoupling and the feed, which is why it falls by tens of millivolts. A reversed average base current would raise the shunt's current instead. The two shunt units would reach ICMAX at about 7 mA, several milliamps above the feed current (hand figure, not simulated).

At the collector's trough the cascode's Vce falls to 0.26 V at tt and 0.19 V at ff_cold at −5 dBm available (the drive step nearest the 1 dB point), where its unit current peaks at 2.99 and 3.28 mA in the same scratch runs. The cascode is then briefly in quasi-saturation. The rows hold the peak at 3.5 mA because the process specification gives ICMAX with no dependence on Vce.

## Reverse base-emitter voltage

No run of this page reads reverse base-emitter voltages. BVebo (1.0 V minimum) binds the gain trim's off units, which are not built yet.
