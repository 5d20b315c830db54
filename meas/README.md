# meas: measurement scripts

These Tcl scripts turn what an ngspice bench writes into its run folder into
figures. signoff runs each one after the deck, as `post = "tclsh meas/NAME.tcl"`,
from the project's root with `SIGNOFF_DIR` naming the run folder. Each script
prints `name = number` lines. On any failure it prints one line on stderr,
prints no figures, and exits 1. Give a file as the only argument to read that
file in place of the fixed name in `SIGNOFF_DIR`; the tests do this.

| Script | Reads (in `$SIGNOFF_DIR`) | Prints |
|---|---|---|
| `twotone.tcl` | `twotone.spectrum`, vector `out` | `im3_dbc`, `oip3_dbm`, `pout_tone_dbm` |
| `gain.tcl` | `gain.spectrum`, vectors `out` and `emf` | `gain_db` |
| `compress.tcl` | `compress.table` | `op1db_dbm`, `ip1db_dbm`, `vce_in_peak_v`, `vcb_cas_peak_v`, `vce_in_min_v`, `vbcas_v`, `icc_1db_ma` |
| `trim_settle.tcl` | `trim_settle.data`, columns `time`, `out`, `trim3` | `settle_ns`, `settle_up_ns`, `settle_down_ns`, `step_up_db`, `step_down_db`, `glitch_db`, `glitch_above_db`, `glitch_below_db` |

`spectrum.tcl` is the library that the first two share:
`spectrum::read FILE ?POINTS? ?RECORD?` (defaults 2048 and 100e-9),
`spectrum::amplitude SPEC VECTOR BIN` (peak volts), `spectrum::dbm AMPLITUDE` and
`spectrum::tone_dbm SPEC VECTOR BIN` (P = A²/(2·50 Ω), in dBm), its inverse
`spectrum::volts DBM`, and `spectrum::gain_db SPEC BIN` (vector `out` against
the power available from vector `emf`, as the gain definition below). It also holds
`spectrum::phasor SPEC VECTOR BIN` and `spectrum::from_samples SAMPLES SPECTRUM`,
which the model fit and the model's testbenches use (see the sections below).

## Definitions

- **twotone**: tones at 1.99 and 2.01 GHz (bins 199 and 201 on the 10 MHz
  grid), products at 1.97 and 2.03 GHz (bins 197 and 203). Each product is
  taken in dBc against the output tone on its own side, and `im3_dbc` is the
  worse (higher) of the two. `oip3_dbm = Ptone − im3_dbc/2` (that is,
  Ptone + |IM3|/2), using the worse side's tone and product.
  `pout_tone_dbm` is the weaker tone. If either tone is not within 0.2 dB of
  −3 dBm, the script fails.
- **gain**: the transducer gain at bin 200 (2.0 GHz), Pout / Pavail, with
  Pout = |out|²/(2·50) and Pavail = |emf|²/(8·50). Here `emf` is the source's
  open-circuit voltage, taken at the node before its 50 Ω resistor.
- **compress**: the small-signal gain G0 is the mean of pout − pin over the
  two lowest-level rows, and those two must agree within 0.2 dB. The 1 dB
  point is the first place where the gain reaches G0 − 1 dB. It is found by
  linear interpolation between the two sweep points that bracket it, and
  every column is interpolated at that point with the same weight. With 1 dB
  steps near the 1 dB point, a smooth soft limiter came out within 0.004 dB
  of its hand value. The script fails if the sweep never reaches 1 dB of
  compression, or if the table has fewer than 4 rows.

- **trim_settle**: the 2.0 GHz amplitude of `out` is taken by I/Q
  demodulation over a sliding window of two carrier periods (1 ns), so the
  record must be evenly sampled with a whole number of samples a period.
  Each change of code is placed where `trim3` crosses half its swing, and the
  record must hold exactly one rising edge (`up`, code 7 to 8) and one falling
  edge (`down`, back to 7). The amplitude before a change is the mean over the
  10 ns that end 2 ns before its edge, and the final amplitude the mean over
  the 10 ns that end 2 ns before the next edge or the end of the record. The
  script fails if the mean 50 ns earlier still differs from the final one by
  more than 0.02 dB, because the settling time would then read short. The
  settling time of a change is the last window centre outside 0.1 dB of its
  final amplitude, counted from the edge, and `settle_ns` is the slower
  change. `glitch_above_db` and `glitch_below_db` are the largest excursions
  above the higher and below the lower of the two levels around either
  change, and `glitch_db` is the larger of them. A change that breaks before
  it makes shows above the span, an overlap of both units of a pair below it.

## Spectrum files

A spectrum file is what `wrdata` writes after `fft`, with `wr_singlescale`
and `wr_vecnames` set. The first line is `frequency NAME NAME …`, because
each complex vector takes two columns (re, im) under its name. After that
comes one row per bin: the frequency, then re and im for each vector. Row k
holds bin k. This is how ngspice 45 here (no FFTW) behaves:

- `|re + j·im|` is the peak amplitude of a tone (0.1 V reads 0.1), and bin 0
  is the mean, as long as `specwindow` is `none`. The default is Hanning.
- `fft` quietly zero-pads a record to the next power of two. A 2047-point
  record therefore also gives 1025 rows, and the row count alone cannot
  catch it. ngspice labels bin k as k·len/(N·span) with span = (len−1)·step.
  A clean 2048-point record therefore has bin 1 at 10.0049 MHz, not 10 MHz.
  The reader works the record length back out of these labels
  (N/((N−1)·f1) = 100 ns, within 2·10⁻⁸). This check refuses padded records
  that have the right row count.
- The reader fails on a missing, empty or garbled file (any row that is not
  the right count of numbers), and on a header that is missing. It fails if
  the row count is not 2^k/2 + 1, if the record is not 2048 points over
  100 ns, or if a bin or vector is absent. It needs wrdata's default of 9
  significant digits or more (signoff's `numdgt=10` gives 11).

## Phasors

`spectrum::phasor SPEC VECTOR BIN` returns the complex value of a bin as a
list `{re im}`, exactly as the file holds it. A cosine A·cos(2π·f_k·t + φ) on
bin k reads A·e^(jφ), with t counted from the first sample of the record, and
bin 0 holds the mean. A sine of phase θ (ngspice's `sin(VO VA F 0 0 θ)`)
therefore reads VA·e^(j(θ − 90°)).

The phase of a single bin depends on where the record starts, so use it only
in ratios that do not, such as an output tone against the input tone at the
same bin, or an IM3 product at 2·f1 − f2 against the tones at f1 and f2.

## Time samples

`spectrum::from_samples SAMPLES SPECTRUM` turns a file of time samples into a
spectrum file, for signals that do not come from ngspice (the SystemVerilog
model's testbench). The sample file starts with a line of names, the time
first (for example `time out emf`), followed by one row of numbers per sample.
It must hold exactly 2048 rows, and sample k must lie at k·100 ns/2048 within
10⁻⁹ of the record (0.1 fs).

Each column goes through a radix-2 FFT and is scaled as ngspice scales its
`fft` with `specwindow=none`: bin 0 is the mean, and every other bin,
including bin 1024, is 2/N times the DFT. The result is written as
`frequency NAME NAME …` with the labels k·N/((N − 1)·100 ns) that ngspice
prints and with `%.10g` numbers, so `spectrum::read`, `twotone.tcl` and
`gain.tcl` read it as they read a bench's file. The procedure fails with a
message on a missing file, a row count other than 2048, a garbled row or a
sample away from its time.

`tests/cases/fft_phase.cir` checks the convention against ngspice itself. Two
sine sources with known phases are run through `linearize` and `fft`, and
tests/spectrum.test passes the same samples through `from_samples`. Every bin
must agree within 1 µV (the difference is about 13 nV, from the linear
interpolation of `linearize`).

## Bench `.control` lines (copy-ready)

Rules for all benches:

- Run the transient to at least 100 ns past settling, with a maximum step
  of at most 5 ps, e.g. `.tran 5p 150n 0 5p`.
- Save only what is used.
- Keep results that must outlive a plot change in `set` variables (e.g.
  `set v = "$&vec"`). A `let` vector disappears when `run`, `linearize` or
  `fft` makes a new plot current. `$&vec` gives 6 significant digits.
- Print nothing of the form `name = number` except figures, because signoff
  judges every such line. That is why the lines below use `echo` with words
  only.

The last 100 ns, exactly 2048 points, end point excluded. `linearize` reads
the vectors `lin-tstart`, `lin-tstop` and `lin-tstep` from the current plot:

```
let out = v(rfout)
let tend = time[length(time)-1]
let lin-tstart = tend - 100n
let lin-tstop = tend - 100n/2048
let lin-tstep = 100n/2048
linearize out
set specwindow=none
fft out
set wr_singlescale
set wr_vecnames
wrdata twotone.spectrum out
```

ngspice runs the deck inside the run folder, so a bare file name lands in
`$SIGNOFF_DIR`.

**twotone.** The level correction is the `.control` block of
`tests/cases/twotone_cubic.cir`. Copy it whole, since its header comment
lists every vector and variable. The block does the following:

1. It sets the first-guess EMF per tone (`set tt_ain = 0.03`, then
   `alterparam ain = $tt_ain`, then `reset`). The sources are
   `sin(0 {ain} 1.99g)` and `sin(0 {ain} 2.01g)` in series behind 50 Ω.
2. It runs, linearizes and FFTs as above, and reads `tt_lo = mag(out[199])`
   and `tt_hi = mag(out[201])`.
3. It scales `tt_ain` by 0.2238721/sqrt(tt_lo·tt_hi), where 0.2238721 V is
   −3 dBm into 50 Ω, then does `alterparam` and `reset`, and runs once more.
4. It writes `twotone.spectrum` from the second run.

The correction is made once, as the architecture asks. On a cubic with
−45 dBc IM3, a first guess 3.5 dB low left the tones 0.08 dB under −3 dBm,
which is inside the 0.2 dB rule. A better first guess leaves less.

**gain** (function bench). The source is `vs emf 0 sin(0 {E} 2g)` then
`rs emf rfin 50`, with E = 0.0355656 V for −25 dBm available.

```
let out = v(rfout)
let emf = v(emf)
... the lin-* lines above ...
linearize out emf
set specwindow=none
fft out emf
set wr_singlescale
set wr_vecnames
wrdata gain.spectrum out emf
```

**compress.** Write the header once, then one row per level. This loop is
from `tests/cases/compress_tanh.cir`. pin is the available power, so the
EMF is 10^((pin − 3.9794)/20). Start the sweep low enough that the two
lowest rows are in the small-signal region, and use steps of 1 dB or less
around the 1 dB point.

```
echo "pin_dbm pout_dbm vce_in_min_v vce_in_peak_v vcb_cas_peak_v vbcas_v" > compress.table
foreach pin -40 -35 -30 -25 -20 -15 -14 -13 ... 0
  let cp_amp = 10^(($pin - 3.9794001)/20)
  set cp_ampv = "$&cp_amp"
  alterparam ain = $cp_ampv
  reset
  run
  let out = v(rfout)
  let vce = v(xdut.NODE_C) - v(xdut.NODE_E)
  ... the lin-* lines above ...
  linearize out vce
  let cp_vmin = vecmin(vce)
  let cp_vmax = vecmax(vce)
  set cp_vminv = "$&cp_vmin"
  set cp_vmaxv = "$&cp_vmax"
  fft out
  let cp_pout = db(out[200]) + 10
  echo "$pin $&cp_pout $cp_vminv $cp_vmaxv $VCB_PEAK $VBCAS" >> compress.table
  destroy all
end
```

`db(out[200]) + 10` is the output tone in dBm into 50 Ω. The bench takes the
remaining columns (the cascode's peak Vcb and the cascode base voltage) from
its own nodes in the same way.

## Tests

`tclsh tests/all.tcl` runs every `tests/*.test`. The last line it prints is
`N passed, N failed`, and it exits 1 on any failure. Each test file writes the
synthetic inputs with `tests/cases/make_cases.tcl` into a fresh folder under
/tmp, copies the decks of `tests/cases/` (`*.cir`) beside them, runs ngspice
there and removes the folder afterwards. On the
real ngspice path at 5 ps, an ideal two-tone reads IM3 near −229 dBc and
tones 0.003 dB low. The ideal cubic reads IM3 0.035 dB under the analytic
value, which shrinks to 0.001 dB at a 1 ps step.
