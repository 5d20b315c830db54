# Trim search figures split in the log

## Failure

The first run of the trim bench at ss_cold on the schematic (`signoff sim signoff/alotone.toml trim --corner ss_cold --samples 0 --schematic -j 1`, on the first trim cells) stopped with "no single figure s11_code11_db", although the AC run of code 11 had finished.

## Cause

The trim bench runs ngspice itself, and its log holds stdout and stderr together. stdout is buffered in blocks while stderr is not, so the notes of the next code's gmin stepping were written into the middle of the line `s11_code11_db = -26.8795`. At tt no code needed gmin stepping, so nothing showed there.

## Fix

benches/trim_codes.sp keeps every figure in vectors of the `const` plot and prints them all after the last analysis, when ngspice writes nothing more to stderr. The same run then printed all 16 codes (range 7.47 dB, steps 0.345 to 0.500 dB). Note that a deck run through `bench::ngspice` should print its figures after its analyses for the same reason.
