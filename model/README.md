# Alotone envelope model

`alotone.sv` is a real-number SystemVerilog model of the Alotone driver amplifier for system simulations of a radio. It works on the complex envelope at one carrier FC_HZ in the band 1.8 to 2.2 GHz. It gives the small-signal gain S21, third-order intermodulation with its phase, compression towards saturation, the supply current, the off state and the start-up after EN rises. It runs in Icarus Verilog 12 and 13 (`iverilog -g2012`).

## Signals

A passband signal is v(t) = Re{V(t) exp(j 2π fc t)}, and the model's ports carry the envelope V(t) as a real and an imaginary part, in volts peak. The input x is the wave incident at RFIN, which is half the EMF of a 50 Ω source, so the available input power is Pin = |x|²/(2·50 Ω). The output y is the voltage across the 50 Ω load at RFOUT, and Pout = |y|²/(2·50 Ω). The small-signal ratio y/x is therefore S21.

## Equations

The gain G and the cubic coefficient c3 are fitted at F1_HZ and F2_HZ and interpolated to the carrier. The magnitude of G is interpolated linearly in dB and its phase linearly, the shorter way round the circle. The real and imaginary parts of c3 are interpolated linearly.

With EN high and the start-up finished, the model computes

    u = G x (1 + c3 |x|²)
    |y| = S(|u|),  arg y = arg u
    icc = I0_A + K2_A_PER_V2 |x|²

The compression S(a) is the identity up to the knee K = A_KNEE_V and approaches A_SAT_V smoothly above it:

    S(a) = a                                            for a ≤ K
    S(a) = K + (A_SAT_V − K) tanh((a − K)/(A_SAT_V − K))   for a > K

Below the knee the output is the cubic alone. For two input tones of amplitude A each at fc ∓ Δf, each third-order product at fc ∓ 3Δf is G c3 A³ and each output tone is G A (1 + 3 c3 A²). IM3 is therefore 20 log10(|c3| A² / |1 + 3 c3 A²|) dBc on both sides.

With EN low, y is 0 and icc is IOFF_A. When EN rises at t_on, the output and the current above IOFF_A follow the start-up factor

    s(t) = 1 − exp(−(t − t_on)/τ),  τ = TSTART_S / ln 100
    y = s y_on,  icc = IOFF_A + s (icc_on − IOFF_A)

where y_on and icc_on are the settled values above. The supply current is within 1 % of its final value at TSTART_S after EN rises.

## Ports

| Port | Direction | Type | Meaning |
|---|---|---|---|
| `x_re`, `x_im` | input | real | envelope of the wave incident at RFIN, V peak |
| `en` | input | logic | enable, active high |
| `y_re`, `y_im` | output | real | envelope of the load voltage at RFOUT, V peak |
| `icc_a` | output | real | supply current into VCC, A |

## Parameters

Every parameter is real. All of them except FC_HZ and STEP_S come from the coefficient file.

| Parameter | Unit | Meaning |
|---|---|---|
| `FC_HZ` | Hz | carrier, set by you (default 2.0e9), within F1_HZ to F2_HZ |
| `F1_HZ`, `F2_HZ` | Hz | frequencies of the fit |
| `G1_RE`, `G1_IM` | V/V | small-signal gain G at F1_HZ |
| `G2_RE`, `G2_IM` | V/V | small-signal gain G at F2_HZ |
| `C3_1_RE`, `C3_1_IM` | 1/V² | cubic coefficient c3 at F1_HZ |
| `C3_2_RE`, `C3_2_IM` | 1/V² | cubic coefficient c3 at F2_HZ |
| `A_KNEE_V` | V peak | output envelope where compression begins |
| `A_SAT_V` | V peak | output envelope at saturation, above A_KNEE_V |
| `I0_A` | A | quiescent supply current |
| `K2_A_PER_V2` | A/V² | rise of the supply current with the input power, per \|x\|² |
| `IOFF_A` | A | supply current with EN low |
| `TSTART_S` | s | time from EN rising to the supply current within 1 % of final |
| `STEP_S` | s | internal time step of the start-up ramp (default 1e-9) |

The model stops with `$fatal` at time zero when FC_HZ is outside F1_HZ to F2_HZ, when a coefficient is NaN, when G1 or G2 is zero, when A_SAT_V is not above A_KNEE_V, or when TSTART_S or STEP_S is not positive.

## Use

The coefficients come in an include file, `coeffs.svh`, which defines the macro `ALOTONE_COEFFS` as a list of named parameter values. Include it, pass the macro and your carrier to the model, and connect the envelope signals:

```systemverilog
`include "coeffs.svh"

alotone #(`ALOTONE_COEFFS, .FC_HZ(2.0e9)) u_pa (
    .x_re(pa_in_re), .x_im(pa_in_im), .en(pa_en),
    .y_re(pa_out_re), .y_im(pa_out_im), .icc_a(pa_icc));
```

Compile with the folder of `coeffs.svh` on the include path:

    iverilog -g2012 -I COEFF_DIR -o sim.vvp model/alotone.sv your_bench.sv

The model is evaluated again on every change of `x_re`, `x_im` or `en`, with no delay. While the start-up ramp runs, it is also evaluated every STEP_S, so `y` and `icc_a` follow the ramp without input events. The ramp ends when the start-up factor rounds to 1.0, about 8 TSTART_S after EN rises. Between steps the outputs hold their last value, so they lag the ramp by up to STEP_S. Keep STEP_S well below TSTART_S.

An unknown or high-impedance `en` drives all three outputs to NaN. A NaN at an input propagates to the outputs.

## Testbenches

`make model-test` compiles and runs `tb/alotone_tb.sv` on the hand-written coefficients in `tests/cases/model_coeffs.svh`. The testbench compares the model with values that it computes on its own from the coefficients, and it ends with the line `alotone_tb: N checks passed` or stops with `$fatal` and names the failed check.

| Check | Limit |
|---|---|
| small-signal G at F1_HZ, the midpoint and F2_HZ | 0.01 dB, 0.1° |
| IM3 products at ∓30 MHz against G c3 A³ (DFT over one period of the tone spacing, below the knee) | 0.1 dB, 1° |
| output tones at ∓10 MHz against G A (1 + 3 c3 A²) | 0.01 dB, 0.1° |
| \|y\| against S(\|u\|) and arg y against arg u at three drives above the knee | 1 nV, 1e-6° |
| supply current against I0_A + K2_A_PER_V2 \|x\|² at three drives | 1e-9 relative |
| EN low | y exactly 0, icc_a exactly IOFF_A |
| start-up | icc_a within 1 % of final at TSTART_S and not at TSTART_S/2, \|y\| at TSTART_S 0.99 of settled |
| unknown EN | NaN outputs |

Any NaN or infinite value read from the model fails the testbench. `tests/model.test` runs it on the model and on a copy with the planted fault `tests/cases/model_sign_bug.patch` (c3 conjugated), which must fail, and checks that the model refuses bad coefficients at time zero.

`tb/twotone_tb.sv` drives the model as the transistor two-tone bench drives the amplifier and writes samples that the project's measurement scripts read. It includes `coeffs.svh` from the include path, and you set the carrier with `-P twotone_tb.FC_HZ=...`.

| Plusarg | Meaning |
|---|---|
| `+ain=V` | envelope amplitude of each tone of x, V peak |
| `+tones=1` or `+tones=2` | one tone at fc (for gain) or two tones at fc ∓ spacing |
| `+spacing=Hz` | tone spacing (default 10e6) |
| `+out=PATH` | sample file |

```
iverilog -g2012 -I COEFF_DIR -P twotone_tb.FC_HZ=2.0e9 -o twotone.vvp model/alotone.sv model/tb/twotone_tb.sv
vvp -n twotone.vvp +ain=0.0267 +tones=2 +out=samples.txt
```

After EN is asserted and the start-up has finished, the driver writes 2048 samples with the header `time out emf`. The sample times are t_k = k·100 ns/2048, computed in real arithmetic, and each row holds out(t_k) = Re{y(t_k) exp(j 2π fc t_k)} and emf(t_k) = 2 Re{x(t_k) exp(j 2π fc t_k)}. Tones and products then fall exactly on the 10 MHz bins of a 100 ns record whatever the simulator's time step. The driver stops with `$fatal` on a missing plusarg or a NaN output.

## Limits

The model is memoryless and valid at one carrier between 1.8 and 2.2 GHz. Within the record it has no gain slope, so the two tones and both products see the gain at FC_HZ, and the lower and upper IM3 products are equal. AM/PM comes only from the phase of c3. Above the knee the phase is that of the cubic, and the soft limiter adds no phase of its own. Harmonics, noise, the input match and bias or temperature drift are not modelled.

## Fitted coefficients

The fitted coefficients of every corner of the sign-off are kept in `model/coeffs/CORNER.svh` (tt, ss_cold, ss_hot and ff_cold). `make model-coeffs` copies them from the model bench's run folders of the last `signoff run signoff/alotone.toml`, and each file names the commit of that run in its first line.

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
