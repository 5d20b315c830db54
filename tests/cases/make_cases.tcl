# Synthetic measurement inputs
#
# Usage: tclsh tests/cases/make_cases.tcl FOLDER
# The tests write these files into a scratch folder each time they run.
# Spectra follow what ngspice 45's wrdata writes after fft: a "frequency NAME
# NAME" header, then bin k as "f_k re im", with f_k = k * len / (N * span),
# span = (len - 1) * step, 9 significant digits.

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh tests/cases/make_cases.tcl FOLDER"
    exit 1
}
set dir [lindex $argv 0]

# Write a spectrum of a record of `len` samples of `step` s, zero-padded by
# the fft to N = 2^k. vecs: list of name and a dict bin -> amplitude (V).
proc write_spectrum {path len step n vecs} {
    set span [expr {($len - 1) * $step}]
    set fh [open $path w]
    set head " frequency       "
    foreach {name tones} $vecs {
        append head " $name $name"
    }
    puts $fh $head
    for {set k 0} {$k <= $n / 2} {incr k} {
        set row [list [format "% .8e" [expr {$k * double($len) / ($n * $span)}]]]
        foreach {name tones} $vecs {
            set a [expr {[dict exists $tones $k] ? [dict get $tones $k] : 0.0}]
            # an arbitrary phase per bin, so that the reader must take |re + j im|
            set ph [expr {0.7 * $k}]
            lappend row [format "% .8e" [expr {$a * cos($ph)}]] \
                [format "% .8e" [expr {$a * sin($ph)}]]
        }
        puts $fh "[join $row { }] "
    }
    close $fh
}

# amplitude (V) of a tone of p dBm into 50 ohm
proc amp {p} { expr {sqrt(2 * 50 * 1e-3 * pow(10, $p / 10.0))} }

set step [expr {100e-9 / 2048}]
proc std {path vecs} {
    write_spectrum $path 2048 $::step 2048 $vecs
}

# ideal cubic y = a1 x + a3 x^3, two tones of amplitude A at the input
set a1 10.0
set a3 -150.0
set A 0.0226
set fund [expr {abs($a1 * $A + 2.25 * $a3 * pow($A, 3))}]
set im3 [expr {abs(0.75 * $a3 * pow($A, 3))}]
set h3 [expr {abs(0.25 * $a3 * pow($A, 3))}]
std $dir/twotone_cubic_synth.spectrum [list out [dict create \
    197 $im3 199 $fund 201 $fund 203 $im3 \
    597 $h3 599 $im3 601 $im3 603 $h3]]

# unequal products: lower worse (-45 dBc against -52 dBc), then upper worse
std $dir/twotone_lower_worse.spectrum [list out [dict create \
    197 [amp -47.95] 199 [amp -2.95] 201 [amp -3.05] 203 [amp -55.05]]]
std $dir/twotone_upper_worse.spectrum [list out [dict create \
    197 [amp -55.1] 199 [amp -3.1] 201 [amp -2.9] 203 [amp -47.9]]]
# the same at a 1.8 GHz carrier and 0 dBm per tone, for another centre and target
std $dir/twotone_1g8_lower_worse.spectrum [list out [dict create \
    177 [amp -45.0] 179 [amp 0.05] 181 [amp -0.05] 183 [amp -52.05]]]
# a tone 0.25 dB under -3 dBm breaks the level rule
std $dir/twotone_low_tone.spectrum [list out [dict create \
    197 [amp -48.25] 199 [amp -3.25] 201 [amp -3.0] 203 [amp -48.0]]]

# broken spectra
close [open $dir/empty.spectrum w]
std $dir/garbled.spectrum [list out [dict create \
    197 [amp -48] 199 [amp -3] 201 [amp -3] 203 [amp -48]]]
set fh [open $dir/garbled.spectrum r]
set lines [split [read -nonewline $fh] \n]
close $fh
lset lines 501 " 5.00244263e+09  1.20000000e-15  garbage "
set fh [open $dir/garbled.spectrum w]
puts $fh [join $lines \n]
close $fh
# 1000 bins: a record of 1998 points, not a power of two
write_spectrum $dir/npot.spectrum 1998 [expr {100e-9 / 1998}] 1998 \
    [list out [dict create 199 [amp -3] 201 [amp -3]]]
# 2047 samples of 48.828125 ps, zero-padded to 2048 by the fft: the bin
# count is right, only the frequency labels show it
write_spectrum $dir/padded.spectrum 2047 $step 2048 \
    [list out [dict create 197 [amp -48] 199 [amp -3] 201 [amp -3] 203 [amp -48]]]
# 256 points over 100 ns: bins 0 to 128 only, so bin 197 is absent
write_spectrum $dir/short256.spectrum 256 [expr {100e-9 / 256}] 256 \
    [list out [dict create 100 [amp -3]]]

# gain: EMF of -25 dBm available (0.0355656 V), output 0.2 V at bin 200
set emf [expr {sqrt(8 * 50 * 1e-3 * pow(10, -2.5))}]
std $dir/gain_known.spectrum [list out [dict create 200 0.2] emf [dict create 200 $emf]]
std $dir/gain_x2.spectrum [list out [dict create 200 0.4] emf [dict create 200 $emf]]

# compress tables. Soft limiter in power: Pout = G Pin / (1 + G Pin / Psat),
# G = 19 dB, Psat = 10 mW. Gain falls 1 dB where 1 + x = 10^0.1, x = G Pin/Psat
# = 0.258925, so Pout = Psat x/(1+x) = 0.205672 Psat: op1db = +3.1318 dBm,
# ip1db = op1db - 18 dB = -14.8682 dBm. The voltage and current columns are
# linear in pin.
# Copy a whitespace-separated file, keeping the fields 0 to last of each line
proc keep_fields {from to last} {
    set fh [open $from r]
    set lines [split [read -nonewline $fh] \n]
    close $fh
    set fh [open $to w]
    foreach line $lines {
        puts $fh [join [lrange [regexp -all -inline {\S+} $line] 0 $last] " "]
    }
    close $fh
}

proc limiter_table {path psat pins} {
    set fh [open $path w]
    puts $fh "pin_dbm pout_dbm vce_in_min_v vce_in_peak_v vcb_cas_peak_v vbcas_v icc_ma\
        icol_ma icas_unit_peak_ma ia_ma ia_unit_peak_ma ib_ma icore_ma"
    set g [expr {pow(10, 1.9)}]
    foreach pin $pins {
        set p [expr {pow(10, $pin / 10.0)}]
        set pout [expr {10 * log10($g * $p / (1 + $g * $p / $psat))}]
        set u [expr {$pin + 40}]
        puts $fh [format "%.3f %.6f %.6f %.6f %.6f %.6f %.6f %.6f %.6f %.6f %.6f %.6f %.6f" \
            $pin $pout [expr {0.6 - 0.005 * $u}] [expr {0.8 + 0.01 * $u}] \
            [expr {1.0 + 0.02 * $u}] [expr {1.45 - 0.001 * $u}] [expr {20.0 + 0.1 * $u}] \
            [expr {15.0 + 0.3 * $u}] [expr {0.8 + 0.06 * $u}] [expr {14.0 + 0.25 * $u}] \
            [expr {0.9 + 0.05 * $u}] [expr {1.0 + 0.02 * $u}] [expr {2.0 + 0.004 * $u}]]
    }
    close $fh
}
set pins {}
for {set pin -40} {$pin <= 2} {incr pin} { lappend pins $pin }
limiter_table $dir/compress_softlimit.table 10.0 $pins
# Psat = 1 W: at most 0.5 dB of compression over the sweep
limiter_table $dir/compress_never.table 1000.0 $pins
limiter_table $dir/compress_short.table 10.0 {-40 -30 -10}
limiter_table $dir/compress_garbled.table 10.0 $pins
set fh [open $dir/compress_garbled.table r]
set lines [split [read -nonewline $fh] \n]
close $fh
lset lines 20 "-21.000 -2.0 0.505 x 1.38 1.431 21.9"
set fh [open $dir/compress_garbled.table w]
puts $fh [join $lines \n]
close $fh

# a table of the base columns alone, as the fit and the plots accept
keep_fields $dir/compress_softlimit.table $dir/compress_base.table 6

# a table without the supply current column
set fh [open $dir/compress_softlimit.table r]
set lines [split [read -nonewline $fh] \n]
close $fh
set fh [open $dir/compress_no_icc.table w]
foreach line $lines {
    puts $fh [join [lrange [regexp -all -inline {\S+} $line] 0 end-1] " "]
}
close $fh

# a spectrum written without "set wr_vecnames" (no header line)
set fh [open $dir/noheader.spectrum w]
puts $fh " 0.00000000e+00  0.00000000e+00  0.00000000e+00 "
puts $fh " 1.00048852e+07  0.00000000e+00  0.00000000e+00 "
puts $fh " 2.00097704e+07  0.00000000e+00  0.00000000e+00 "
close $fh
# a spectrum cut short after 600 bins
set fh [open $dir/twotone_lower_worse.spectrum r]
set lines [lrange [split [read -nonewline $fh] \n] 0 600]
close $fh
set fh [open $dir/truncated.spectrum w]
puts $fh [join $lines \n]
close $fh

# ---- time samples for spectrum::from_samples ---------------------------
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] meas spectrum.tcl]
set pi [expr {acos(-1.0)}]

# Write a sample file: header, then one row per sample from the command
# prefix signal, which returns the values of the vectors at time t.
proc write_samples {path names count step signal} {
    set fh [open $path w]
    puts $fh [join $names " "]
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$k * $step}]
        puts $fh [join [lmap v [list $t {*}[{*}$signal $t]] {format %.17g $v}] " "]
    }
    close $fh
}

# cosines on bins 37 and 200 with known phases, and a mean of 0.02 V
proc cosine_signal {t} {
    set w [expr {2.0 * $::pi / 100e-9}]
    list [expr {0.02 + 0.3 * cos(37 * $w * $t + 0.9)}] \
         [expr {0.1 * cos(200 * $w * $t - 2.0)}]
}
write_samples $dir/samples_cosine.txt {time out emf} 2048 $step cosine_signal
write_samples $dir/samples_short.txt {time out emf} 2047 $step cosine_signal
write_samples $dir/samples_step.txt {time out emf} 2048 [expr {100e-9 / 2047}] cosine_signal
file copy -force $dir/samples_cosine.txt $dir/samples_garbled.txt
set fh [open $dir/samples_garbled.txt r]
set lines [split [read -nonewline $fh] \n]
close $fh
lset lines 1001 "4.8779296875e-08 0.1 oops"
set fh [open $dir/samples_garbled.txt w]
puts $fh [join $lines \n]
close $fh

# ---- two-tone spectra of the envelope cubic for model/fit.tcl ----------
# The passband of u = G x (1 + c3 |x|^2) is sampled in time and turned into
# a spectrum by from_samples, so the phasors do not come from the closed
# form that the fit inverts. Tones of envelope x1 at fc - 10 MHz and x2 at
# fc + 10 MHz; extra_lower and extra_upper scale the IM3 product on that
# side (1.0 leaves the cubic alone).
proc polar {magnitude degrees} {
    set a [expr {$degrees * $::pi / 180.0}]
    list [expr {$magnitude * cos($a)}] [expr {$magnitude * sin($a)}]
}
proc cubic_signal {fc g c3 x1 x2 extra_lower extra_upper t} {
    lassign $g gr gi
    lassign $c3 cr ci
    lassign $x1 ar ai
    lassign $x2 br bi
    set d [expr {2.0 * $::pi * 10e6 * $t}]

    # sum the two tones of the envelope
    set xr [expr {$ar * cos(-$d) - $ai * sin(-$d) + $br * cos($d) - $bi * sin($d)}]
    set xi [expr {$ar * sin(-$d) + $ai * cos(-$d) + $br * sin($d) + $bi * cos($d)}]
    set level [expr {$xr * $xr + $xi * $xi}]

    # apply the cubic, u = G x (1 + c3 |x|^2)
    set fr [expr {1.0 + $cr * $level}]
    set fi [expr {$ci * $level}]
    set hr [expr {$xr * $fr - $xi * $fi}]
    set hi [expr {$xr * $fi + $xi * $fr}]
    set ur [expr {$gr * $hr - $gi * $hi}]
    set ui [expr {$gr * $hi + $gi * $hr}]

    # add the extra share of each product, G c3 x1^2 conj(x2) below and
    # G c3 x2^2 conj(x1) above
    set gcr [expr {$gr * $cr - $gi * $ci}]
    set gci [expr {$gr * $ci + $gi * $cr}]
    foreach {extra pr pi_ qr qi sign} [list $extra_lower $ar $ai $br $bi -1.0 \
                                            $extra_upper $br $bi $ar $ai 1.0] {
        set sr [expr {$pr * $pr - $pi_ * $pi_}]
        set si [expr {2.0 * $pr * $pi_}]
        set mr [expr {$sr * $qr + $si * $qi}]
        set mi [expr {$si * $qr - $sr * $qi}]
        set vr [expr {($extra - 1.0) * ($gcr * $mr - $gci * $mi)}]
        set vi [expr {($extra - 1.0) * ($gcr * $mi + $gci * $mr)}]
        set a [expr {3.0 * $sign * $d}]
        set ur [expr {$ur + $vr * cos($a) - $vi * sin($a)}]
        set ui [expr {$ui + $vr * sin($a) + $vi * cos($a)}]
    }

    # return the passband output and the EMF, 2 Re{x e^(j wc t)}
    set c [expr {2.0 * $::pi * $fc * $t}]
    list [expr {$ur * cos($c) - $ui * sin($c)}] \
         [expr {2.0 * ($xr * cos($c) - $xi * sin($c))}]
}
proc cubic_spectrum {path fc g c3 {extra_lower 1.0} {extra_upper 1.0}} {
    set x1 [polar 0.0268 30.0]
    set x2 [polar 0.0271 -50.0]
    set samples [file rootname $path].samples
    write_samples $samples {time out emf} 2048 $::step \
        [list cubic_signal $fc $g $c3 $x1 $x2 $extra_lower $extra_upper]
    spectrum::from_samples $samples $path
    file delete $samples
}

# G and c3 at 1.8 and 2.2 GHz (tests/fit.test holds the same numbers)
set g_18 [polar 8.3 140.0]
set c3_18 [polar 1.2 -115.0]
set g_22 [polar 7.9 70.0]
set c3_22 [polar 2.6 -70.0]
cubic_spectrum $dir/fit_cubic_1.8.spectrum 1.8e9 $g_18 $c3_18
cubic_spectrum $dir/fit_cubic_2.2.spectrum 2.2e9 $g_22 $c3_22
# upper product 6 dB up at 1.8 GHz, lower product 2 dB up at 2.2 GHz
cubic_spectrum $dir/fit_upper_1.8.spectrum 1.8e9 $g_18 $c3_18 1.0 2.0
cubic_spectrum $dir/fit_upper_2.2.spectrum 2.2e9 $g_22 $c3_22 [expr {pow(10, 0.1)}] 1.0

# a two-tone spectrum without the emf vector
cubic_spectrum $dir/fit_noemf.spectrum 1.8e9 $g_18 $c3_18
keep_fields $dir/fit_noemf.spectrum $dir/fit_noemf.spectrum 2

# ---- compress tables with the supply current ---------------------------
# The output follows S(g0 |x| |1 + c3 |x|^2|) with c3 interpolated at
# 2.0 GHz between the two cubics above, knee 0.7 V and saturation 1.6 V.
# The current is I0 + K2 |x|^2 up to 0 dBm available and 3 mA more above,
# so a fit that used rows past the 1 dB point would be off.
proc model_compression {a knee sat} {
    if {$a <= $knee} {
        return $a
    }
    set span [expr {$sat - $knee}]
    expr {$knee + $span * tanh(($a - $knee) / $span)}
}
proc fit_table {path g0_db knee sat i0 k2 pins {columns 7}} {
    set c3 [list [expr {([lindex $::c3_18 0] + [lindex $::c3_22 0]) / 2.0}] \
                 [expr {([lindex $::c3_18 1] + [lindex $::c3_22 1]) / 2.0}]]
    set g0 [expr {pow(10.0, $g0_db / 20.0)}]
    set fh [open $path w]
    set header {pin_dbm pout_dbm vce_in_min_v vce_in_peak_v vcb_cas_peak_v vbcas_v icc_ma}
    puts $fh [join [lrange $header 0 [expr {$columns - 1}]] " "]
    foreach pin $pins {
        set x [expr {sqrt(2 * 50 * 1e-3 * pow(10, $pin / 10.0))}]
        set x2 [expr {$x * $x}]
        set cubic [expr {hypot(1.0 + [lindex $c3 0] * $x2, [lindex $c3 1] * $x2)}]
        set y [model_compression [expr {$g0 * $x * $cubic}] $knee $sat]
        set pout [expr {10 * log10($y * $y / 100.0 / 1e-3)}]
        set icc [expr {1e3 * ($i0 + $k2 * $x2) + ($pin > 0 ? 3.0 : 0.0)}]
        set row [list [format %.3f $pin] [format %.6f $pout] 0.5 0.7 1.0 1.45 [format %.6f $icc]]
        puts $fh [join [lrange $row 0 [expr {$columns - 1}]] " "]
    }
    close $fh
}
set fit_pins {}
for {set pin -40} {$pin <= 6} {incr pin} { lappend fit_pins $pin }
fit_table $dir/fit_compress.table 18.4 0.7 1.6 0.0205 0.55 $fit_pins
fit_table $dir/fit_compress_old.table 18.4 0.7 1.6 0.0205 0.55 $fit_pins 6
# saturation at 20 V: the sweep never compresses by 1 dB
fit_table $dir/fit_compress_never.table 18.4 19.0 20.0 0.0205 0.55 $fit_pins
# an output that falls 3 dB per dB above -10 dBm available, which S(a)
# cannot follow: the compression fit must not converge
set fh [open $dir/fit_compress_falling.table w]
puts $fh "pin_dbm pout_dbm vce_in_min_v vce_in_peak_v vcb_cas_peak_v vbcas_v icc_ma"
foreach pin {-30 -25 -20 -15 -10 -8 -6 -4 -2 0} {
    set pout [expr {$pin + 18.4 - ($pin > -10 ? 4.0 * ($pin + 10) : 0.0)}]
    puts $fh [format "%.3f %.6f 0.5 0.7 1.0 1.45 20.5" $pin $pout]
}
close $fh

# ---- coefficient files --------------------------------------------------
set coeff_lines {
    "// Alotone model coefficients, corner tt"
    "// Generated by model/fit.tcl from tests/cases. Do not edit."
    "`define ALOTONE_COEFFS \\"
    "    .F1_HZ(1800000000), .F2_HZ(2200000000), \\"
    "    .C3_1_RE(-0.5), .C3_1_IM(-0.9), \\"
    "    .C3_2_RE(0.9), .C3_2_IM(-2.8), \\"
    "    .A_KNEE_V(0.7), .A_SAT_V(1.6), \\"
    "    .I0_A(0.0205), .K2_A_PER_V2(0.55), \\"
    "    .IOFF_A(2.9e-05), .TSTART_S(1.85e-08), \\"
    "    .G_TABLE(\"1.8e9 18.32 -137.2 2.0e9 18.6 102.6 2.2e9 18.07 68.5\"), \\"
    "    .TRIM_TABLE(\"0 0 -0.32 0.1 -0.64 0.2 -0.98 0.3 -1.34 0.4 -1.71 0.5 -2.09 0.6 -2.5 0.7 -2.92 0.8 -3.37 0.9 -3.84 1 -4.33 1.1 -4.86 1.2 -5.42 1.3 -6.02 1.4 -6.66 1.5\")"
}
proc write_lines {path lines} {
    set fh [open $path w]
    puts $fh [join $lines \n]
    close $fh
}
write_lines $dir/coeffs_good.svh $coeff_lines
write_lines $dir/coeffs_missing.svh [lreplace $coeff_lines 7 7 "    .I0_A(0.0205), \\"]
write_lines $dir/coeffs_garbled.svh [lreplace $coeff_lines 5 5 "    .C3_2_RE(0.9), .C3_2_IM(-2.8x), \\"]
write_lines $dir/coeffs_short_trim.svh [lreplace $coeff_lines end end \
    "    .TRIM_TABLE(\"0 0 -0.32 0.1\")"]
write_lines $dir/coeffs_falling.svh [lreplace $coeff_lines end-1 end-1 \
    "    .G_TABLE(\"1.8e9 18.32 -137.2 2.2e9 18.6 102.6 2.0e9 18.07 68.5\"), \\"]

# ---- S21 over the band, as wrdata writes s_2_1 -------------------------
# G(f) in dB bulges by 0.3 dB mid-band and its phase falls through -180
# degrees near 1.83 GHz (tests/fit.test holds the same formulas).
proc band_gain {hz} {
    set u [expr {($hz - 1.8e9) / 0.4e9}]
    list [expr {18.4 + 0.3 * sin($::pi * $u) - 0.6 * $u}] [expr {-160.0 - 175.0 * $u}]
}
proc s21_table {path {low 1.8e9} {high 2.2e9} {header "frequency s_2_1 s_2_1"}} {
    set fh [open $path w]
    puts $fh " [join $header {           }]"
    for {set i 0} {$i <= 20} {incr i} {
        set hz [expr {$low + ($high - $low) * $i / 20.0}]
        lassign [band_gain $hz] db degrees
        lassign [polar [expr {pow(10.0, $db / 20.0)}] $degrees] re im
        puts $fh [format " %.10e % .10e % .10e " $hz $re $im]
    }
    close $fh
}
s21_table $dir/fit_s21.table
s21_table $dir/fit_s21_narrow.table 1.9e9 2.1e9
s21_table $dir/fit_s21_s11.table 1.8e9 2.2e9 {frequency s_1_1 s_1_1}
s21_table $dir/fit_s21_garbled.table
set fh [open $dir/fit_s21_garbled.table r]
set lines [split [read -nonewline $fh] \n]
close $fh
lset lines 7 " 1.9200000000e+09  2.1e+00 -7.3e+00x "
write_lines $dir/fit_s21_garbled.table $lines

# ---- the trim deck's log -------------------------------------------------
# Code n steers n of 28 units: S21 falls by 20 log10(1 - n/28) from 18.6 dB,
# and its phase moves 0.5 degrees a code from 179 degrees, through 180.
proc trim_lines {} {
    set lines {"Circuit: Alotone S21 at every trim code" ""}
    for {set n 0} {$n < 16} {incr n} {
        set degrees [expr {179.0 + 0.5 * $n}]
        if {$degrees > 180.0} {
            set degrees [expr {$degrees - 360.0}]
        }
        lappend lines [format "s21_code%d_db = %.6e" $n [expr {18.6 + 20.0 * log10(1.0 - $n / 28.0)}]] \
            [format "s21_code%d_deg = %.6e" $n $degrees] \
            [format "s11_code%d_db = %.6e" $n [expr {-24.7 + 0.02 * $n}]]
    }
    return $lines
}
write_lines $dir/trim_codes.log [trim_lines]
write_lines $dir/trim_missing.log [lsearch -all -inline -not -glob [trim_lines] "s21_code11_deg = *"]
write_lines $dir/trim_garbled.log [lmap line [trim_lines] {regsub {^(s21_code5_db = )\S+} $line {\1nan}}]
write_lines $dir/trim_twice.log [concat [trim_lines] [list "s21_code3_db = 1.80e+01"]]

# ---- drive sweep of the second version -------------------------------------
# u = G x (1 + P3 s + P5 s^2 + P7 s^3 + P9 s^4 + MEM ds/dt), s = |x|^2, at
# 2.0 GHz, sampled in time as the cubic above (tests/fit_v2.test holds the
# same numbers). Each level has tones of slightly unequal size and own phases.
proc sweep_signal {g polynomial mem x1 x2 t} {
    set d [expr {2.0 * $::pi * 10e6 * $t}]
    set down [list [expr {cos($d)}] [expr {-sin($d)}]]
    set up [list [expr {cos($d)}] [expr {sin($d)}]]
    lassign [complex_add [complex_mul $x1 $down] [complex_mul $x2 $up]] xr xi
    set s [expr {$xr * $xr + $xi * $xi}]

    # ds/dt of |x1 e^-jwt + x2 e^jwt|^2 = -4 w Im(conj(x1) x2 e^j2wt)
    set turn [complex_mul [complex_mul [list [lindex $x1 0] [expr {-[lindex $x1 1]}]] $x2] \
                  [complex_mul $up $up]]
    set slope [expr {-4.0 * 2.0 * $::pi * 10e6 * [lindex $turn 1]}]
    set factor [complex_mul $mem [list $slope 0.0]]
    set k 1
    foreach p $polynomial {
        set factor [complex_add $factor [complex_mul $p [list [expr {pow($s, $k)}] 0.0]]]
        incr k
    }
    lassign [complex_mul $g [complex_mul [list $xr $xi] [complex_add {1.0 0.0} $factor]]] ur ui
    set c [expr {2.0 * $::pi * 2.0e9 * $t}]
    list [expr {$ur * cos($c) - $ui * sin($c)}] \
         [expr {2.0 * ($xr * cos($c) - $xi * sin($c))}]
}
proc complex_add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}
proc complex_mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
set sweep_g [polar 8.5 102.0]
set sweep_polynomial [list [polar 5.4 -22.0] [polar 1500.0 170.0] [polar 1.4e5 -5.0] [polar 5.0e6 175.0]]
set sweep_mem {4.5e-9 2.6e-9}
set index 0
foreach amplitude {0.0026 0.0083 0.0148 0.0263 0.0418 0.0597} {
    set x1 [polar $amplitude [expr {20.0 + 37.0 * $index}]]
    set x2 [polar [expr {1.01 * $amplitude}] [expr {-45.0 + 11.0 * $index}]]
    set samples $dir/sweep_$index.samples
    write_samples $samples {time out emf} 2048 $step \
        [list sweep_signal $sweep_g $sweep_polynomial $sweep_mem $x1 $x2]
    spectrum::from_samples $samples $dir/sweep_$index.spectrum
    file delete $samples
    incr index
}

# ---- a trim deck of the same output format --------------------------------
# A series resistor of R(n) = 100/(1 - n/28) - 100 ohm between the ports, with
# 0.5 pF across port 2, stands for the 16 codes in one ngspice run.
proc trim_resistance {code} {
    expr {100.0 / (1.0 - $code / 28.0) - 100.0 + 1e-3}
}
set lines {
    "Trim codes of a resistive attenuator"
    ".param rs=1e-3"
    "vp1 p1 0 dc 0 ac 1 portnum 1 z0 50"
    "rser p1 p2 {rs}"
    "c2 p2 0 0.5p"
    "vp2 p2 0 dc 0 ac 0 portnum 2 z0 50"
    ".control"
    "set num_threads=1"
}
for {set code 0} {$code < 16} {incr code} {
    lappend lines "alterparam rs = [format %.9g [trim_resistance $code]]" "reset" "op" \
        "sp lin 3 1.99g 2.01g" "let tr_db = db(s_2_1\[1\])" "let tr_deg = 180/pi*cph(s_2_1\[1\])" \
        "let tr_s11 = db(s_1_1\[1\])" "echo \"s21_code${code}_db = \$&tr_db\"" \
        "echo \"s21_code${code}_deg = \$&tr_deg\"" "echo \"s11_code${code}_db = \$&tr_s11\""
}
lappend lines ".endc" ".end"
write_lines $dir/trim_codes.cir $lines
