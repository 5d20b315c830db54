# Alotone envelope model

`alotone.sv` is a real-number SystemVerilog model of the Alotone driver amplifier for system simulations of a radio. It works on the complex envelope at one carrier FC_HZ in the band 1.8 to 2.2 GHz. It gives the small-signal gain S21 with the gain trim, third-order intermodulation with its phase, compression towards saturation, the supply current, the off state and the start-up after EN rises. It runs in Icarus Verilog 12 and 13 (`iverilog -g2012`).

The module has two versions, chosen by the parameter VERSION in the coefficient file. The first version is a memoryless cubic with a soft limiter, fitted at every corner by the model bench of the sign-off (`model/coeffs/`). The second version replaces the cubic with a ninth-order polynomial in |x|² and a first-order envelope memory term, fitted outside CI from a two-tone drive sweep (`model/coeffs_v2/`). It follows the transistors' IM3 on each side over a much wider range of drive (doc/model_sweeps.md). Both versions share the gain, the trim, the supply current and the start-up.

## Signals

A passband signal is v(t) = Re{V(t) exp(j 2π fc t)}, and the model's ports carry the envelope V(t) as a real and an imaginary part, in volts peak. The input x is the wave incident at RFIN, which is half the EMF of a 50 Ω source, so the available input power is Pin = |x|²/(2·50 Ω). The output y is the voltage across the 50 Ω load at RFOUT, and Pout = |y|²/(2·50 Ω). The small-signal ratio y/x is therefore S21.

## Equations

The gain G(f) is a table of S21 from an AC sweep of the transistors, G_TABLE, with rows of frequency, dB and degrees. Between two rows the magnitude is interpolated linearly in dB and the phase linearly, the shorter way round the circle. The cubic coefficient c3 is fitted at F1_HZ and F2_HZ, and its real and imaginary parts are interpolated linearly to the carrier. The trim code n (the input `trim`, 0 to 15) multiplies the gain by the factor T(n) of TRIM_TABLE, a magnitude in dB and a phase in degrees against code 0.

With EN high and the start-up finished, the first version computes

    u = T(n) G x (1 + c3 |x|²)
    |y| = S(|u|),  arg y = arg u
    icc = I0_A + K2_A_PER_V2 |x|²

The compression S(a) is the identity up to the knee K = A_KNEE_V and approaches A_SAT_V smoothly above it:

    S(a) = a                                            for a ≤ K
    S(a) = K + (A_SAT_V − K) tanh((a − K)/(A_SAT_V − K))   for a > K

Below the knee the output is the cubic alone. For two input tones of amplitude A each at fc ∓ Δf, each third-order product at fc ∓ 3Δf is G c3 A³ and each output tone is G A (1 + 3 c3 A²). IM3 is therefore 20 log10(|c3| A² / |1 + 3 c3 A²|) dBc on both sides.

The second version computes, with s = |x|² held at X_MAX_V² above the range of its fit,

    n(s) = P3 s + P5 s² + P7 s³ + P9 s⁴ + MEM ds/dt
    u = T(n) G x (1 + B n(s)),  B = c3(FC_HZ) / c3(FIT_HZ)

P3 to P9 and MEM are fitted at FIT_HZ (2.0 GHz). The factor B carries the change of the nonlinearity over the band from the first version's cubic of the same corner, so B is 1 at FIT_HZ. The memory term uses the slope of s between the last two changes of the input, in V²/s, and it drops to zero once the input has held for one to two STEP_S. For two tones at fc ∓ Δf it adds ∓j 4π Δf MEM G A³ to the products at fc ∓ 3Δf, which makes the lower and upper products differ. Up to |x| = X_MAX_V the output is u. Beyond it the gain holds its value at X_MAX_V, and |y| follows S with the knee at the output envelope of that point and the saturation at A_SAT_V.

With EN low, y is 0 and icc is IOFF_A. When EN rises at t_on, the output and the current above IOFF_A follow the start-up factor

    s(t) = 1 − exp(−(t − t_on)/τ),  τ = TSTART_S / ln 100
    y = s y_on,  icc = IOFF_A + s (icc_on − IOFF_A)

where y_on and icc_on are the settled values above. The supply current is within 1 % of its final value at TSTART_S after EN rises.

## Ports

| Port | Direction | Type | Meaning |
|---|---|---|---|
| `x_re`, `x_im` | input | real | envelope of the wave incident at RFIN, V peak |
| `en` | input | logic | enable, active high |
| `trim` | input | logic [3:0] | gain trim code, TRIM0 (LSB) to TRIM3 of the core |
| `y_re`, `y_im` | output | real | envelope of the load voltage at RFOUT, V peak |
| `icc_a` | output | real | supply current into VCC, A |

## Parameters

Every parameter is real except VERSION and the two tables. All of them except FC_HZ and STEP_S come from the coefficient file.

| Parameter | Unit | Meaning |
|---|---|---|
| `FC_HZ` | Hz | carrier, set by you (default 2.0e9), within F1_HZ to F2_HZ and within G_TABLE |
| `VERSION` | | 1 or 2 (an integer) |
| `F1_HZ`, `F2_HZ` | Hz | frequencies of the two-tone fit of c3 |
| `G_TABLE` | Hz, dB, degrees | string of rows of frequency, \|S21\| and arg S21, frequencies rising |
| `TRIM_TABLE` | dB, degrees | string of 16 pairs, the gain factor of codes 0 to 15 against code 0 |
| `C3_1_RE`, `C3_1_IM` | 1/V² | cubic coefficient c3 at F1_HZ |
| `C3_2_RE`, `C3_2_IM` | 1/V² | cubic coefficient c3 at F2_HZ |
| `A_KNEE_V` | V peak | output envelope where compression begins |
| `A_SAT_V` | V peak | output envelope at saturation, above A_KNEE_V |
| `I0_A` | A | quiescent supply current |
| `K2_A_PER_V2` | A/V² | rise of the supply current with the input power, per \|x\|² |
| `IOFF_A` | A | supply current with EN low |
| `TSTART_S` | s | time from EN rising to the supply current within 1 % of final |
| `STEP_S` | s | internal time step of the start-up ramp, and the hold that ends the memory term (default 1e-9) |
| `FIT_HZ` | Hz | carrier of the second version's fit |
| `X_MAX_V` | V peak | largest input envelope of the second version's fit |
| `P3_RE` to `P9_IM` | V^−2k | second version's polynomial in \|x\|², P3 with k = 1 to P9 with k = 4 |
| `MEM_RE`, `MEM_IM` | s/V² | second version's memory term |

The second version's parameters default to zero, and the first version ignores them.

The model stops with `$fatal` at time zero when FC_HZ is outside F1_HZ to F2_HZ or outside G_TABLE, when a coefficient is NaN, when a table holds something that is not a number, when G_TABLE is not rows of three or its frequencies do not rise, when TRIM_TABLE does not hold 32 numbers, when A_SAT_V is not above A_KNEE_V, or when TSTART_S or STEP_S is not positive. The second version also stops when FIT_HZ is outside the band, X_MAX_V is not positive or c3 is zero at FIT_HZ.

## Use

The coefficients come in an include file, `coeffs.svh`, which defines the macro `ALOTONE_COEFFS` as a list of named parameter values. Include it, pass the macro and your carrier to the model, and connect the envelope signals:

```systemverilog
`include "coeffs.svh"

alotone #(`ALOTONE_COEFFS, .FC_HZ(2.0e9)) u_pa (
    .x_re(pa_in_re), .x_im(pa_in_im), .en(pa_en), .trim(pa_trim),
    .y_re(pa_out_re), .y_im(pa_out_im), .icc_a(pa_icc));
```

Compile with the folder of `coeffs.svh` on the include path:

    iverilog -g2012 -I COEFF_DIR -o sim.vvp model/alotone.sv your_bench.sv

The model is evaluated again on every change of `x_re`, `x_im`, `en` or `trim`, with no delay. While the start-up ramp runs, it is also evaluated every STEP_S, so `y` and `icc_a` follow the ramp without input events. The ramp ends when the start-up factor rounds to 1.0, about 8 TSTART_S after EN rises. Between steps the outputs hold their last value, so they lag the ramp by up to STEP_S. Keep STEP_S well below TSTART_S.

An unknown or high-impedance `en` drives all three outputs to NaN, and so does an unknown bit of `trim` while EN is high. With EN low the model is off whatever `trim` holds. A NaN at an input propagates to the outputs.

The second version takes the slope of |x|² between input changes, so drive its input as a sampled envelope whose sample interval is well below STEP_S and short against the envelope's period (`tb/twotone_tb.sv` samples every 48.8 ps).

## Testbenches

`make model-test` compiles and runs `tb/alotone_tb.sv` on the hand-written coefficients in `tests/cases/model_coeffs.svh`. The testbench compares the model with values that it computes on its own from the coefficients, and it ends with the line `alotone_tb: N checks passed` or stops with `$fatal` and names the failed check.

| Check | Limit |
|---|---|
| small-signal G at F1_HZ, the midpoint, F2_HZ and between two rows of G_TABLE | 0.01 dB, 0.1° |
| small-signal G at every trim code against G T(n) | 0.001 dB, 0.01° |
| trim with an X or Z bit while EN is high | NaN outputs |
| trim with an X bit while EN is low | y exactly 0, icc_a exactly IOFF_A |
| IM3 products at ∓30 MHz against G c3 A³ (DFT over one period of the tone spacing, below the knee) | 0.1 dB, 1° |
| output tones at ∓10 MHz against G A (1 + 3 c3 A²) | 0.01 dB, 0.1° |
| \|y\| against S(\|u\|) and arg y against arg u at three drives above the knee | 1 nV, 1e-6° |
| supply current against I0_A + K2_A_PER_V2 \|x\|² at three drives | 1e-9 relative |
| EN low | y exactly 0, icc_a exactly IOFF_A |
| start-up | icc_a within 1 % of final at TSTART_S and not at TSTART_S/2, \|y\| at TSTART_S 0.99 of settled |
| unknown EN | NaN outputs |

Any NaN or infinite value read from the model fails the testbench. `tests/model.test` runs it on the model and on a copy with the planted fault `tests/cases/model_sign_bug.patch` (c3 conjugated), which must fail, and checks that the model refuses bad coefficients at time zero. `tests/fit_v2.test` runs the second version in Icarus on coefficients fitted to a synthetic drive sweep and compares both IM3 products at six levels with the fit's prediction (0.05 dB).

`tb/twotone_tb.sv` drives the model as the transistor two-tone bench drives the amplifier and writes samples that the project's measurement scripts read. It includes `coeffs.svh` from the include path, and you set the carrier with `-P twotone_tb.FC_HZ=...`.

| Plusarg | Meaning |
|---|---|
| `+ain=V` | envelope amplitude of each tone of x, V peak |
| `+tones=1` or `+tones=2` | one tone at fc (for gain) or two tones at fc ∓ spacing |
| `+spacing=Hz` | offset of each tone from fc (default 10e6, so the tones are 20 MHz apart) |
| `+trim=N` | trim code, 0 to 15 (default 0) |
| `+out=PATH` | sample file |

```
iverilog -g2012 -I COEFF_DIR -P twotone_tb.FC_HZ=2.0e9 -o twotone.vvp model/alotone.sv model/tb/twotone_tb.sv
vvp -n twotone.vvp +ain=0.0267 +tones=2 +out=samples.txt
```

After EN is asserted and the start-up has finished, the driver writes 2048 samples with the header `time out emf`. The sample times are t_k = k·100 ns/2048, computed in real arithmetic, and each row holds out(t_k) = Re{y(t_k) exp(j 2π fc t_k)} and emf(t_k) = 2 Re{x(t_k) exp(j 2π fc t_k)}. Tones and products then fall exactly on the 10 MHz bins of a 100 ns record whatever the simulator's time step. The driver stops with `$fatal` on a missing plusarg or a NaN output.

## Limits

The model is valid at one carrier between 1.8 and 2.2 GHz. Within the record it has no gain slope, so the two tones and both products see the gain at FC_HZ. The first version is memoryless, so its lower and upper IM3 products are equal, and AM/PM comes only from the phase of c3. The second version's memory term is fitted at one tone spacing (20 MHz) and grows with the spacing, so at other spacings the difference between the two products is an extrapolation. Its polynomial is fitted at 2.0 GHz and carried over the band by the first version's cubic. The compression is fitted at code 0, and the trim factor is applied ahead of it. Above the knee the phase is that of the cubic, and the soft limiter adds no phase of its own. Harmonics, noise, the input match and bias or temperature drift are not modelled.

## Fitted coefficients

The fitted coefficients of every corner of the sign-off are kept in `model/coeffs/CORNER.svh` (tt, ss_cold, ss_hot and ff_cold). `make model-coeffs` copies them from the model bench's run folders of the last `signoff run signoff/alotone.toml`, and each file names the commit of that run in its first line.

The coefficients of one corner come from transistor runs of that corner. `model/fit.tcl` takes two two-tone spectra at the edges of the band, an S21 table from 1.8 to 2.2 GHz, the compress table at 2.0 GHz, the log of the trim deck and two numbers from the disable and startup benches, and writes `coeffs.svh` with the macro `ALOTONE_COEFFS`. The cubic is solved in closed form at each edge of the band, the gain table is the S21 table, and the compression and the supply current are fitted to the compress table.

```
tclsh model/fit.tcl -corner tt -f1 1.8e9 -twotone1 tt_1.8.spectrum \
    -f2 2.2e9 -twotone2 tt_2.2.spectrum -gain s21.table -compress compress.table \
    -trim trim_codes.log -ioff_ua 29.3 -tstart_ns 18.5 -out build/model/tt
```

The model bench runs the deck `benches/sparam.sp` with its S-parameter sweep changed to 21 points from 1.8 to 2.2 GHz and written with `wrdata`, and its 4 GHz sweep left out. Where the core has the ports TRIM0 to TRIM3, it also runs `benches/trim_codes.sp`, which steps every code in one run, and fails if that deck is missing. A core without those ports has no trim, and the bench passes `-trim none`, which gives every code the gain of code 0. The bench prints `gain_error_db`, the distance of the model's small-signal gain at 2.0 GHz from that of the transistors. The transistors' figure (`transistor_gain_db`) comes from the two-tone run at 2.0 GHz, as the mean gain of its two tones with the fitted cubic divided out, so it does not share the AC sweep that the model's gain comes from. The row `model_gain_error` holds it to 0.1 dB at every corner.

Every option is required. The script prints progress lines that start with `fit:` and never contain ` = `, so a bench that runs it does not report them as figures. On any failure it prints one line on stderr, writes no file and exits 1. You can also `source model/fit.tcl` and call `fit::run`, `fit::twotone`, `fit::compress`, `fit::write_coeffs` and `fit::read_coeffs` yourself.

| Option | Meaning |
|---|---|
| `-corner` | Corner name, written into the file's title line |
| `-f1`, `-f2` | Carrier of each two-tone run in Hz (F1_HZ, F2_HZ), on the 10 MHz grid, with f1 below f2 and 2.0 GHz between them |
| `-twotone1`, `-twotone2` | Two-tone spectra at f1 and f2, with vectors `out` and `emf` |
| `-gain` | S21 table covering 1.8 to 2.2 GHz, as `wrdata` writes the vector `s_2_1` (header `frequency s_2_1 s_2_1`) |
| `-compress` | Compress table at 2.0 GHz with the `icc_ma` column |
| `-trim` | Log of the trim deck, or `none` for a core without the trim |
| `-ioff_ua` | Off current in µA (the disable bench's `ivcc_ua`), written as IOFF_A |
| `-tstart_ns` | Start-up time in ns (the startup bench's `settle_ns`), written as TSTART_S |
| `-out` | Folder for `coeffs.svh`, created if needed |

### Gain and cubic

A two-tone spectrum at carrier fc (bin k = fc/10 MHz) holds the tones at bins k − 1 and k + 1 and the IM3 products at k − 3 and k + 3. The tone envelopes are half the EMF phasors, x1 = emf[k − 1]/2 and x2 = emf[k + 1]/2. With the output tones P1 and P2 and the products L and U, the memoryless cubic u = G·x·(1 + c3·|x|²) gives for the lower side

    r  = L / P1
    c3 = r / (x1·conj(x2) − r·(|x1|² + 2|x2|²))

and for the upper side the same with U, P2, and 1 and 2 swapped. The model has one c3, so the fit keeps the side whose IM3 (each product in dBc against the tone on its own side) is worse when summed over both frequencies, and uses that side's c3 at f1 and at f2. The progress output names the side. Note that with a real circuit the two sides differ by a few dB, so the kept c3 overstates IM3 on the better side.

The gain of one tone with the kept c3 follows from

    P1 = G·x1·(1 + c3·(|x1|² + 2|x2|²))

(and likewise for P2). `fit::carrier_gain` gives the mean of the two tones' gains, which the model bench uses as the transistors' small-signal gain at 2.0 GHz.

### Gain table and trim

Each row of the S21 table becomes a row of G_TABLE in Hz, dB and degrees, with the phase unwrapped along frequency. The table must cover 1.8 to 2.2 GHz with rising frequencies. `fit::gain_at` interpolates it as the model does.

The trim deck prints `s21_code<n>_db` and `s21_code<n>_deg` once for every code n from 0 to 15 (its `s11_code<n>_db` lines are not read). TRIM_TABLE holds, for every code, the difference in dB and in degrees (wrapped into ±180°) from code 0. The fit fails when a figure is missing, printed twice, not a number, or names a code above 15.

### Compression

The compress table is read at 2.0 GHz. Its small-signal gain g0 is the mean of pout − pin over the two lowest rows, which must agree within 0.2 dB. The input amplitude of a row is |x| = sqrt(2·50 Ω·Pin) with Pin the available power, and the undistorted output amplitude is

    u = g0·|x|·|1 + c3(2.0 GHz)·|x|²|

with c3 interpolated between f1 and f2 as the model does (real and imaginary parts linearly). A_KNEE_V and A_SAT_V are chosen so that the model's S(u) matches the measured output amplitude sqrt(2·50 Ω·Pout) in the least-squares sense in dB over every row. The search first scans a 41 × 41 grid of the knee (1 % to 100 % of the largest u) and of the logarithm of A_SAT_V − A_KNEE_V (1 % to 10 times the largest output), then refines the best point by a pattern search until the knee step is below 10⁻⁹ of the largest u and the step of the logarithm below 10⁻⁹.

### Supply current

I0_A is the mean `icc_ma` of the two lowest rows. K2_A_PER_V2 is the least-squares slope of icc − I0 against |x|² through the origin, over the rows up to the input 1 dB point (found as `meas/compress.tcl` finds it). At least 3 such rows are needed.

### Coefficient file

The file has a title line naming the corner, a line naming the input folders, and the macro with one `.NAME(value)` per parameter except FC_HZ, two to a line, every value in `%.10g`, and then each table on a line of its own as a string of numbers. `fit::read_coeffs PATH` reads it back into a dict and fails on a missing file, a garbled item, an unknown or repeated parameter, a missing one, or a table of the wrong shape. The script reads its own file back before it reports success.

### Failures

The fit stops with a message when:

- an option is missing, has no value or is not a number, the off current is negative or the start-up time is not positive
- a spectrum is missing or garbled (every check of `spectrum::read`), lacks `out` or `emf`, or has no tone at bins k ± 1
- the S21 table is missing, garbled, has another header, fewer than 2 rows, a frequency that does not rise or a zero S21, or does not cover 1.8 to 2.2 GHz
- the trim log is missing, or a code's figure is missing, repeated or not a number
- a carrier is off the 10 MHz grid, or 2.0 GHz lies outside f1 to f2
- the compress table is missing, garbled, lacks `icc_ma`, has fewer than 4 rows or a pin that does not rise
- the two lowest rows of the table differ by more than 0.2 dB, or the table never compresses by 1 dB
- the compression search takes 5000 steps or ends on a bound of its range (an output that falls with drive does this, since S cannot fall)
- fewer than 3 rows lie below the input 1 dB point

## Second version

The second version's coefficients are fitted outside CI by `make model-v2`, which runs `scripts/model_v2.tcl` at tt, ss_cold, ss_hot and ff_cold (set `MODEL_V2_CORNERS` for fewer). At each corner it runs the model bench through `signoff sim` (or, with `MODEL_RUNS=build/signoff/alotone/spec/model`, takes its run from the last `make check`), then runs the transistor two-tone deck at 2.0 GHz on the same netlist at −23, −13, −1, +2.5 and +4 dBm a tone out, three ngspice runs at a time with one thread each. The model bench's own two-tone stands for −3 dBm. `model/fit_v2.tcl` fits the six levels and writes `model/coeffs_v2/CORNER.svh`, whose second line names the command, the commit and the netlist of the run. The script then runs both versions at the input of every level and writes `build/model_v2/CORNER/compare.dat` (IM3 of each side for the transistors and both versions). One corner costs about 6 CPU-minutes of two-tones on top of the model bench.

```
tclsh model/fit_v2.tcl -corner tt -coeffs coeffs.svh -twotone level_-23.spectrum ... \
    -run "TEXT" -out model/coeffs_v2/tt.svh
```

| Option | Meaning |
|---|---|
| `-corner` | Corner name, written into the file's title line |
| `-coeffs` | The first version's coefficient file of the same run, whose parameters the second version keeps |
| `-twotone` | A two-tone spectrum at 2.0 GHz, given once for each of 4 to 6 levels |
| `-run` | Text naming the run, written into the file |
| `-out` | Path of the coefficient file |

The coefficient files in `model/coeffs_v2/` were fitted on the repaired core (its cells and layout unchanged since commit 81363c9), tt on commit c2848c6 from the model bench run `signoff sim signoff/alotone.toml model --corner tt --samples 0 -j 1 --out build/runs/new_tt` and the other corners on commit 134e957 from model bench runs of `make model-v2`. At the six levels of each fit, the largest distance of the second version's IM3 from the transistors' was:

| Corner | Lower product (dB) | Upper product (dB) | Levels more than 1 dB off |
|---|---|---|---|
| tt | 0.84 | 0.63 | none |
| ss_cold | 1.10 | 1.13 | −23 dBm (lower), +3.9 dBm (upper) |
| ss_hot | 0.75 | 0.65 | none |
| ff_cold | 1.13 | 1.45 | −23 dBm (both), −3 dBm (upper) |

At tt five more levels between those of the fit are checked by `make model-sweeps` (doc/model_sweeps.md). The other corners have no such checks.

The output at the tones and the products of a level is linear in the unknowns G, G·P3 to G·P9 and G·MEM, so the fit is a linear least-squares problem. For every level, the envelope of the measured input tones is sampled 64 times over one period of the offset, and the bins ∓1 and ∓3 of x, x q^k (q = |x|²/X_MAX_V², k = 1 to 4) and x ds/dt form the columns. Each of the four equations of a level (both tones and both products) is divided by the magnitude of its measured value, so the fit minimises relative errors, which are close to errors in dB. X_MAX_V is the largest envelope of the sweep, |x1| + |x2| at its top level. The fit's own G is used only to scale the coefficients, because the model takes its gain from G_TABLE. The progress output gives each level's IM3 on both sides, measured and fitted. The fit stops with a message on a missing or garbled spectrum, fewer than 4 or more than 6 levels, a spectrum at another carrier, a product that is exactly zero, or a singular fit.

