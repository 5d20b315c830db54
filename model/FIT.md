## Fitted coefficients

The coefficients of one corner come from transistor runs of that corner. `model/fit.tcl` takes two two-tone spectra at the edges of the band, the compress table at 2.0 GHz and two numbers from the disable and startup benches, and writes `coeffs.svh` with the macro `ALOTONE_COEFFS`. The gain and the cubic are solved in closed form at each edge of the band, and the compression and the supply current are fitted to the compress table.

```
tclsh model/fit.tcl -corner tt -f1 1.8e9 -twotone1 tt_1.8.spectrum \
    -f2 2.2e9 -twotone2 tt_2.2.spectrum -compress compress.table \
    -ioff_ua 29.3 -tstart_ns 18.5 -out build/model/tt
```

Every option is required. The script prints progress lines that start with `fit:` and never contain ` = `, so a bench that runs it does not report them as figures. On any failure it prints one line on stderr, writes no file and exits 1. You can also `source model/fit.tcl` and call `fit::run`, `fit::twotone`, `fit::compress`, `fit::write_coeffs` and `fit::read_coeffs` yourself.

| Option | Meaning |
|---|---|
| `-corner` | Corner name, written into the file's title line |
| `-f1`, `-f2` | Carrier of each two-tone run in Hz (F1_HZ, F2_HZ), on the 10 MHz grid, with f1 below f2 and 2.0 GHz between them |
| `-twotone1`, `-twotone2` | Two-tone spectra at f1 and f2, with vectors `out` and `emf` |
| `-compress` | Compress table at 2.0 GHz with the `icc_ma` column |
| `-ioff_ua` | Off current in µA (the disable bench's `ivcc_ua`), written as IOFF_A |
| `-tstart_ns` | Start-up time in ns (the startup bench's `settle_ns`), written as TSTART_S |
| `-out` | Folder for `coeffs.svh`, created if needed |

### Gain and cubic

A two-tone spectrum at carrier fc (bin k = fc/10 MHz) holds the tones at bins k − 1 and k + 1 and the IM3 products at k − 3 and k + 3. The tone envelopes are half the EMF phasors, x1 = emf[k − 1]/2 and x2 = emf[k + 1]/2. With the output tones P1 and P2 and the products L and U, the memoryless cubic u = G·x·(1 + c3·|x|²) gives for the lower side

    r  = L / P1
    c3 = r / (x1·conj(x2) − r·(|x1|² + 2|x2|²))

and for the upper side the same with U, P2, and 1 and 2 swapped. The model has one c3, so the fit keeps the side whose IM3 (each product in dBc against the tone on its own side) is worse when summed over both frequencies, and uses that side's c3 at f1 and at f2. The progress output names the side. The gain of each tone then follows from

    P1 = G·x1·(1 + c3·(|x1|² + 2|x2|²))

with the kept c3 (and likewise for P2), and G at the carrier is the mean of the two tones' gains. Note that with a real circuit the two sides differ by a few dB, so the kept c3 overstates IM3 on the better side.

### Compression

The compress table is read at 2.0 GHz. Its small-signal gain g0 is the mean of pout − pin over the two lowest rows, which must agree within 0.2 dB. The input amplitude of a row is |x| = sqrt(2·50 Ω·Pin) with Pin the available power, and the undistorted output amplitude is

    u = g0·|x|·|1 + c3(2.0 GHz)·|x|²|

with c3 interpolated between f1 and f2 as the model does (real and imaginary parts linearly). A_KNEE_V and A_SAT_V are chosen so that the model's S(u) matches the measured output amplitude sqrt(2·50 Ω·Pout) in the least-squares sense in dB over every row. The search first scans a 41 × 41 grid of the knee (1 % to 100 % of the largest u) and of the logarithm of A_SAT_V − A_KNEE_V (1 % to 10 times the largest output), then refines the best point by a pattern search until the knee step is below 10⁻⁹ of the largest u and the step of the logarithm below 10⁻⁹.

### Supply current

I0_A is the mean `icc_ma` of the two lowest rows. K2_A_PER_V2 is the least-squares slope of icc − I0 against |x|² through the origin, over the rows up to the input 1 dB point (found as `meas/compress.tcl` finds it). At least 3 such rows are needed.

### Coefficient file

The file has a title line naming the corner, a line naming the input folders, and the macro with one `.NAME(value)` per parameter except FC_HZ, two to a line, every value in `%.10g`. `fit::read_coeffs PATH` reads it back into a dict and fails on a missing file, a garbled item, an unknown or repeated parameter, or a missing one. The script reads its own file back before it reports success.

### Failures

The fit stops with a message when:

- an option is missing, has no value or is not a number, the off current is negative or the start-up time is not positive
- a spectrum is missing or garbled (every check of `spectrum::read`), lacks `out` or `emf`, or has no tone at bins k ± 1
- a carrier is off the 10 MHz grid, or 2.0 GHz lies outside f1 to f2
- the compress table is missing, garbled, lacks `icc_ma`, has fewer than 4 rows or a pin that does not rise
- the two lowest rows of the table differ by more than 0.2 dB, or the table never compresses by 1 dB
- the compression search takes 5000 steps or ends on a bound of its range (an output that falls with drive does this, since S cannot fall)
- fewer than 3 rows lie below the input 1 dB point
