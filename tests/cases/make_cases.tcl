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
proc limiter_table {path psat pins} {
    set fh [open $path w]
    puts $fh "pin_dbm pout_dbm vce_in_min_v vce_in_peak_v vcb_cas_peak_v vbcas_v icc_ma"
    set g [expr {pow(10, 1.9)}]
    foreach pin $pins {
        set p [expr {pow(10, $pin / 10.0)}]
        set pout [expr {10 * log10($g * $p / (1 + $g * $p / $psat))}]
        set u [expr {$pin + 40}]
        puts $fh [format "%.3f %.6f %.6f %.6f %.6f %.6f %.6f" $pin $pout \
            [expr {0.6 - 0.005 * $u}] [expr {0.8 + 0.01 * $u}] \
            [expr {1.0 + 0.02 * $u}] [expr {1.45 - 0.001 * $u}] [expr {20.0 + 0.1 * $u}]]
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
