# Tests of meas/spectrum.tcl

source [file join [file dirname [file normalize [info script]]] common.tcl]

set good [file join $cases twotone_lower_worse.spectrum]

test spectrum-1.1 {a clean 2048-point spectrum: 1025 bins, one vector "out"} -body {
    set s [spectrum::read $good]
    list [dict get $s points] [dict get $s bins] [dict get $s names]
} -result {2048 1025 out}

test spectrum-1.2 {ngspice labels bin 1 at 1/(2047 * 48.828125 ps)} -body {
    set s [spectrum::read $good]
    near [dict get $s f1] [expr {2048 / (2047 * 100e-9)}] 1.0
} -result ok

test spectrum-1.3 {tone magnitude |re + j im| by bin index} -body {
    set s [spectrum::read $good]
    list [near [spectrum::tone_dbm $s out 199] -2.95 1e-6] \
         [near [spectrum::tone_dbm $s out 201] -3.05 1e-6] \
         [near [spectrum::tone_dbm $s out 197] -47.95 1e-6] \
         [near [spectrum::tone_dbm $s out 203] -55.05 1e-6]
} -result {ok ok ok ok}

test spectrum-1.4 {power into 50 ohm is A^2/(2*50)} -body {
    list [near [spectrum::dbm 1.0] 10.0 1e-9] \
         [near [spectrum::dbm 0.2238721] -3.0 1e-5]
} -result {ok ok}

test spectrum-2.1 {a missing file fails} -body {
    spectrum::read [file join $cases no_such.spectrum]
} -returnCodes error -match glob -result {*no_such.spectrum: missing}

test spectrum-2.2 {an empty file fails} -body {
    spectrum::read [file join $cases empty.spectrum]
} -returnCodes error -match glob -result {*empty.spectrum: empty}

test spectrum-2.3 {a garbled row fails} -body {
    spectrum::read [file join $cases garbled.spectrum]
} -returnCodes error -match glob -result {*line 502: not a number: "garbage"}

test spectrum-2.4 {a file without the wr_vecnames header fails} -body {
    spectrum::read [file join $cases noheader.spectrum]
} -returnCodes error -match glob -result {*line 1: garbled header*}

test spectrum-2.5 {1000 bins (1998 points) is not a power of two} -body {
    spectrum::read [file join $cases npot.spectrum]
} -returnCodes error -match glob -result {*1998 points, which is not a power of two}

test spectrum-2.6 {a file cut short after 600 bins fails} -body {
    spectrum::read [file join $cases truncated.spectrum]
} -returnCodes error -match glob -result {*not a power of two}

test spectrum-2.7 {2047 samples zero-padded to 2048: right bin count, refused by its labels} -body {
    spectrum::read [file join $cases padded.spectrum]
} -returnCodes error -match glob -result {*zero-padded*}

test spectrum-2.8 {a 256-point record is not the 2048 points asked for} -body {
    spectrum::read [file join $cases short256.spectrum]
} -returnCodes error -match glob -result {*record of 256 points, not 2048}

test spectrum-2.9 {a wanted bin that is absent fails} -body {
    set s [spectrum::read [file join $cases short256.spectrum] 256]
    list [near [spectrum::tone_dbm $s out 100] -3.0 1e-6] \
         [catch {spectrum::amplitude $s out 197} msg] $msg
} -match glob -result {ok 1 {*bin 197 is absent (bins 0 to 128)}}

test spectrum-2.10 {a vector that is absent fails} -body {
    spectrum::amplitude [spectrum::read $good] emf 200
} -returnCodes error -match glob -result {*no vector "emf"*}

test spectrum-3.1 {phasor of a bin is {re im} as written} -body {
    set s [spectrum::read $good]
    lassign [spectrum::phasor $s out 199] re im
    set a [spectrum::amplitude $s out 199]
    # make_cases.tcl writes bin k at a phase of 0.7 k rad
    list [near $re [expr {$a * cos(0.7 * 199)}] 2e-9] \
         [near $im [expr {$a * sin(0.7 * 199)}] 2e-9]
} -result {ok ok}

test spectrum-3.2 {phasor of an absent bin or vector fails} -body {
    set s [spectrum::read $good]
    list [catch {spectrum::phasor $s out 1025} m1] $m1 [catch {spectrum::phasor $s emf 3} m2] $m2
} -match glob -result {1 {*bin 1025 is absent*} 1 {*no vector "emf"*}}

# ---- from_samples --------------------------------------------------------
# samples_cosine.txt: out = 0.02 + 0.3 cos(2 pi 37 t / 100 ns + 0.9),
# emf = 0.1 cos(2 pi 200 t / 100 ns - 2.0)
set converted [file join $cases samples_cosine.spectrum]

test spectrum-4.1 {from_samples writes a spectrum that spectrum::read accepts} -body {
    spectrum::from_samples [file join $cases samples_cosine.txt] $converted
    set s [spectrum::read $converted]
    set fh [open $converted]
    set header [gets $fh]
    close $fh
    list $header [dict get $s bins] [near [dict get $s f1] [expr {2048 / (2047 * 100e-9)}] 1e-2]
} -result {{frequency out out emf emf} 1025 ok}

test spectrum-4.2 {a cosine of amplitude A and phase phi reads A exp(j phi), bin 0 the mean} -body {
    set s [spectrum::read $converted]
    lassign [spectrum::phasor $s out 37] re37 im37
    lassign [spectrum::phasor $s out 0] re0 im0
    lassign [spectrum::phasor $s emf 200] re200 im200
    lassign [spectrum::phasor $s out 36] re36 im36
    list [near $re37 [expr {0.3 * cos(0.9)}] 1e-9] [near $im37 [expr {0.3 * sin(0.9)}] 1e-9] \
         [near $re0 0.02 1e-9] [near $im0 0.0 1e-9] \
         [near $re200 [expr {0.1 * cos(-2.0)}] 1e-9] [near $im200 [expr {0.1 * sin(-2.0)}] 1e-9] \
         [near [expr {hypot($re36, $im36)}] 0.0 1e-9]
} -result {ok ok ok ok ok ok ok}

test spectrum-4.3 {the check of 4.2 is tight: a conjugated phase or a doubled amplitude is caught} -body {
    set s [spectrum::read $converted]
    lassign [spectrum::phasor $s out 37] re im
    list [near $im [expr {-0.3 * sin(0.9)}] 1e-9] [near $re [expr {0.6 * cos(0.9)}] 1e-9]
} -match glob -result {{* is not within 1e-9 of *} {* is not within 1e-9 of *}}

test spectrum-4.4 {a missing sample file fails} -body {
    spectrum::from_samples [file join $cases no_such.txt] [file join $cases out.spectrum]
} -returnCodes error -match glob -result {*no_such.txt: missing}

test spectrum-4.5 {2047 samples fail} -body {
    spectrum::from_samples [file join $cases samples_short.txt] [file join $cases out.spectrum]
} -returnCodes error -match glob -result {*2047 samples, not 2048}

test spectrum-4.6 {a garbled row fails} -body {
    spectrum::from_samples [file join $cases samples_garbled.txt] [file join $cases out.spectrum]
} -returnCodes error -match glob -result {*line 1002: not a number: "oops"}

test spectrum-4.7 {samples 100 ns / 2047 apart fail} -body {
    spectrum::from_samples [file join $cases samples_step.txt] [file join $cases out.spectrum]
} -returnCodes error -match glob -result {*sample 1 is at *}

# ---- the phase convention of ngspice's fft -------------------------------
# tests/cases/fft_phase.cir: 0.05 + 0.3 sin(2 pi 30 MHz t + 40 deg)
# + 0.1 sin(2 pi 200 MHz t - 75 deg), the first 100 ns from t = 0.
set work [scratch_dir]

test spectrum-5.1 {ngspice and from_samples agree within 1e-6 on every bin} -body {
    run_ngspice $work fft_phase.cir
    set pi [expr {acos(-1.0)}]
    set fh [open [file join $work fft_phase.samples] w]
    puts $fh "time sig"
    for {set k 0} {$k < 2048} {incr k} {
        set t [expr {$k * 100e-9 / 2048}]
        set v [expr {0.05 + 0.3 * sin(2 * $pi * 30e6 * $t + 40 * $pi / 180)
                     + 0.1 * sin(2 * $pi * 200e6 * $t - 75 * $pi / 180)}]
        puts $fh [format "%.17g %.17g" $t $v]
    }
    close $fh
    spectrum::from_samples [file join $work fft_phase.samples] [file join $work samples.spectrum]
    set ours [spectrum::read [file join $work samples.spectrum]]
    set theirs [spectrum::read [file join $work fft_phase.spectrum]]
    set worst 0.0
    for {set k 0} {$k <= 1024} {incr k} {
        lassign [spectrum::phasor $ours sig $k] r1 i1
        lassign [spectrum::phasor $theirs sig $k] r2 i2
        set worst [expr {max($worst, hypot($r1 - $r2, $i1 - $i2))}]
    }
    puts "     largest phasor difference [format %.3g $worst] V"
    list [near $worst 0.0 1e-6] \
         [near [dict get $ours f1] [dict get $theirs f1] [expr {1e-9 * [dict get $theirs f1]}]]
} -result {ok ok}

test spectrum-5.2 {ngspice reads sin(0 A f 0 0 40) on its bin as A exp(-j 50 deg)} -body {
    set s [spectrum::read [file join $work fft_phase.spectrum]]
    lassign [spectrum::phasor $s sig 3] re im
    set pi [expr {acos(-1.0)}]
    list [near $re [expr {0.3 * cos(-50 * $pi / 180)}] 1e-6] \
         [near $im [expr {0.3 * sin(-50 * $pi / 180)}] 1e-6]
} -result {ok ok}

file delete -force $work
remove_cases
cleanupTests
