# Two-tone at the trimmed code at ss_cold

## Failure

At ss_cold the trim search picks code 4 on the schematic (16.47 dB against the 16.6 dB target). The two-tone run at that code, `signoff sim signoff/alotone.toml trim_im3 --corner ss_cold --samples 0 --schematic -j 1`, stops at 11 ns with "Timestep too small" in the cascode bias cell's foot switch (xcore.xcasbias.xqft1). The self-heating model also reports that its temperature function received NaN at the operating point.

## What was run

| Code at ss_cold (schematic) | Two-tone result |
|---|---|
| 0 | −49.08 dBc |
| 4 | stops at 11 ns |
| 5 | −44.44 dBc (first trim cells, before the Miller capacitors) |

At tt code 4 runs (−53.73 dBc), so the failure belongs to the corner and the code together. Starting the trim base nets at their levels did not cure it.

## Status

After the VCC-side switches were fed through 10 kΩ instead of 60 kΩ, the same run at code 4 completed with −45.52 dBc at ss_cold, and no nodeset was needed. The cause of the earlier stop was not found, so the run must be watched on the extracted core.
