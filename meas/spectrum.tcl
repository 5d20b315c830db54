# Spectra from ngspice fft, read by bin

namespace eval ::spectrum {
    namespace export read amplitude phasor dbm volts tone_dbm gain_db from_samples
    variable r0 50.0
    # Relative tolerance of the record length from the frequency labels.
    # wrdata prints 9 significant digits (11 with numdgt=10), so rounding
    # is below 1e-8; one sample of zero padding moves it by 2.4e-7 or more.
    variable record_tol 2e-8
    variable number_re {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Parse one whitespace-separated field as a finite number, or fail.
proc ::spectrum::Number {field where} {
    variable number_re
    if {![regexp $number_re $field] || abs(double($field)) > 1e300} {
        error "$where: not a number: \"$field\""
    }
    return [expr {double($field)}]
}

# Read a spectrum file. Returns a dict:
#   file   the path
#   points the record length N (2 * (bins - 1))
#   bins   number of rows (bins 0 .. N/2)
#   f1     frequency label of bin 1 as ngspice wrote it (Hz)
#   names  the vector names in file order
#   phasor dict: vector name -> list of {re im} pairs, index = bin
proc ::spectrum::read {path {points 2048} {record 100e-9}} {
    variable record_tol
    set where "spectrum file $path"
    if {![file exists $path]} {
        error "$where: missing"
    }
    if {[catch {open $path r} fh]} {
        error "$where: cannot open: $fh"
    }
    set text [::read $fh]
    close $fh
    set lines [split $text \n]
    # the header is the first line that is not blank
    set lineno 0
    set header {}
    foreach line $lines {
        incr lineno
        if {[string trim $line] ne ""} {
            set header $line
            break
        }
    }
    if {$header eq ""} {
        error "$where: empty"
    }
    set words [regexp -all -inline {\S+} $header]
    set nvec [expr {([llength $words] - 1) / 2}]
    if {[lindex $words 0] ne "frequency" || $nvec < 1
            || [llength $words] != 1 + 2 * $nvec} {
        error "$where: line $lineno: garbled header \"$header\"\
               (want \"frequency NAME NAME ...\": set wr_vecnames and wr_singlescale)"
    }
    set names {}
    for {set v 0} {$v < $nvec} {incr v} {
        set name [lindex $words [expr {1 + 2 * $v}]]
        if {[lindex $words [expr {2 + 2 * $v}]] ne $name || $name eq "frequency"
                || $name in $names} {
            error "$where: line $lineno: garbled header \"$header\"\
                   (want \"frequency NAME NAME ...\": set wr_vecnames and wr_singlescale)"
        }
        lappend names $name
    }
    set freq {}
    set phasors [lrepeat $nvec {}]
    foreach line [lrange $lines $lineno end] {
        incr lineno
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 1 + 2 * $nvec} {
            error "$where: line $lineno: garbled row, [llength $fields] fields\
                   where [expr {1 + 2 * $nvec}] were expected: \"$line\""
        }
        set nums {}
        foreach field $fields {
            lappend nums [Number $field "$where: line $lineno"]
        }
        lappend freq [lindex $nums 0]
        for {set v 0} {$v < $nvec} {incr v} {
            set re [lindex $nums [expr {1 + 2 * $v}]]
            set im [lindex $nums [expr {2 + 2 * $v}]]
            lset phasors $v end+1 [list $re $im]
        }
    }
    set bins [llength $freq]
    if {$bins == 0} {
        error "$where: no data rows"
    }
    # N/2+1 rows for a record of N = 2^k samples
    set n [expr {2 * ($bins - 1)}]
    if {$n < 2 || ($n & ($n - 1)) != 0} {
        error "$where: $bins bins, so a record of $n points,\
               which is not a power of two"
    }
    if {$n != $points} {
        error "$where: record of $n points, not $points"
    }
    # the frequency labels: bin 0 at 0 Hz, bin k at k*f1
    set f1 [lindex $freq 1]
    if {$f1 <= 0 || abs([lindex $freq 0]) > 1e-6 * $f1} {
        error "$where: frequency column does not start at 0 Hz, f1 = $f1"
    }
    for {set k 2} {$k < $bins} {incr k} {
        if {abs([lindex $freq $k] - $k * $f1) > 1e-6 * $k * $f1} {
            error "$where: bin $k is at [lindex $freq $k] Hz, not $k * $f1 Hz\
                   (rows missing or out of order)"
        }
    }
    # record length: N samples of step 1/((N-1)*f1) when the fft did not pad
    set span [expr {$n / (($n - 1) * $f1)}]
    if {abs($span - $record) > $record_tol * $record} {
        error "$where: the record is [format %.9g $span] s long by its\
               frequency labels, not $n points over $record s\
               (fft zero-padded a record that was not $n points, or the\
               linearize step is wrong)"
    }
    set phasordict [dict create]
    foreach name $names p $phasors {
        dict set phasordict $name $p
    }
    return [dict create file $path points $n bins $bins f1 $f1 \
                names $names phasor $phasordict]
}

# Fail unless spec holds vector vec and bin index bin.
proc ::spectrum::CheckBin {spec vec bin} {
    set where "spectrum file [dict get $spec file]"
    if {![dict exists $spec phasor $vec]} {
        error "$where: no vector \"$vec\" (has: [dict get $spec names])"
    }
    if {![string is integer -strict $bin] || $bin < 0
            || $bin >= [dict get $spec bins]} {
        error "$where: bin $bin is absent (bins 0 to\
               [expr {[dict get $spec bins] - 1}])"
    }
}

# Peak amplitude (V) of vector vec at bin index bin.
proc ::spectrum::amplitude {spec vec bin} {
    lassign [phasor $spec $vec $bin] re im
    return [expr {hypot($re, $im)}]
}

# Complex phasor {re im} of vector vec at bin index bin. A cosine of
# amplitude A and phase phi on the bin reads A*exp(j*phi).
proc ::spectrum::phasor {spec vec bin} {
    CheckBin $spec $vec $bin
    return [lindex [dict get $spec phasor $vec] $bin]
}

# Power in dBm into 50 ohm of a sine of peak amplitude amp: P = A^2/(2*50).
# An exact zero is floored at 1e-20 V (-390 dBm) so that log10 is defined.
proc ::spectrum::dbm {amp} {
    variable r0
    set a [expr {max(abs($amp), 1e-20)}]
    return [expr {10.0 * log10($a * $a / (2.0 * $r0) / 1e-3)}]
}

# Peak amplitude (V) of a sine of p dBm into 50 ohm, the inverse of dbm
proc ::spectrum::volts {p} {
    variable r0
    return [expr {sqrt(2.0 * $r0 * 1e-3 * pow(10.0, $p / 10.0))}]
}

proc ::spectrum::tone_dbm {spec vec bin} {
    return [dbm [amplitude $spec $vec $bin]]
}

# Transducer gain (dB) at bin: the output tone of vector out against the
# power available from the source EMF of vector emf, |emf|^2/(8*50), which
# is the power of a tone of amplitude emf/2 into 50 ohm
proc ::spectrum::gain_db {spec bin} {
    return [expr {[tone_dbm $spec out $bin] - [dbm [expr {[amplitude $spec emf $bin] / 2.0}]]}]
}

# Iterative radix-2 FFT, forward (exp(-j*2*pi*k*n/N)). re and im
# are lists of N = 2^k numbers. Returns {re im} of the unscaled transform.
proc ::spectrum::Fft {re im} {
    set n [llength $re]
    set pi [expr {acos(-1.0)}]

    # reorder by bit reversal
    set j 0
    for {set i 0} {$i < $n - 1} {incr i} {
        if {$i < $j} {
            set t [lindex $re $i]
            lset re $i [lindex $re $j]
            lset re $j $t
            set t [lindex $im $i]
            lset im $i [lindex $im $j]
            lset im $j $t
        }
        set m [expr {$n >> 1}]
        while {$m >= 1 && ($j & $m)} {
            set j [expr {$j ^ $m}]
            set m [expr {$m >> 1}]
        }
        set j [expr {$j | $m}]
    }

    # twiddles taken directly from cos and sin, not by recurrence
    set wre {}
    set wim {}
    for {set k 0} {$k < $n / 2} {incr k} {
        lappend wre [expr {cos(2.0 * $pi * $k / $n)}]
        lappend wim [expr {-sin(2.0 * $pi * $k / $n)}]
    }

    # combine stages of length 2, 4, ... N
    for {set len 2} {$len <= $n} {set len [expr {$len * 2}]} {
        set half [expr {$len / 2}]
        set stride [expr {$n / $len}]
        for {set start 0} {$start < $n} {incr start $len} {
            for {set k 0} {$k < $half} {incr k} {
                set a [expr {$start + $k}]
                set b [expr {$a + $half}]
                set cr [lindex $wre [expr {$k * $stride}]]
                set ci [lindex $wim [expr {$k * $stride}]]
                set br [lindex $re $b]
                set bi [lindex $im $b]
                set tr [expr {$cr * $br - $ci * $bi}]
                set ti [expr {$cr * $bi + $ci * $br}]
                set ar [lindex $re $a]
                set ai [lindex $im $a]
                lset re $a [expr {$ar + $tr}]
                lset im $a [expr {$ai + $ti}]
                lset re $b [expr {$ar - $tr}]
                lset im $b [expr {$ai - $ti}]
            }
        }
    }
    return [list $re $im]
}

# Turn a file of time samples into a spectrum file as ngspice's fft and
# wrdata write it (specwindow=none). The sample file has a header line of
# names (time first) and one row of numbers per sample, t_k = k * record /
# points. Every sample time must be within 1e-9 of the record of its
# nominal value.
proc ::spectrum::from_samples {samples_path spectrum_path {points 2048} {record 100e-9}} {
    set where "sample file $samples_path"
    if {![file exists $samples_path]} {
        error "$where: missing"
    }
    if {[catch {open $samples_path r} fh]} {
        error "$where: cannot open: $fh"
    }
    set lines [split [::read $fh] \n]
    close $fh

    # read the header
    set lineno 0
    set names {}
    foreach line $lines {
        incr lineno
        if {[string trim $line] ne ""} {
            set names [regexp -all -inline {\S+} $line]
            break
        }
    }
    if {[llength $names] == 0} {
        error "$where: empty"
    }
    set columns [llength $names]
    if {$columns < 2} {
        error "$where: line $lineno: header \"[join $names]\" names no vector\
               after the time column"
    }
    foreach name $names {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_.]*$} $name] || $name eq "frequency"
                || [llength [lsearch -all -exact $names $name]] > 1} {
            error "$where: line $lineno: garbled header \"[join $names]\"\
                   (want \"time NAME ...\", distinct names)"
        }
    }

    # read the rows
    set data [lrepeat $columns {}]
    foreach line [lrange $lines $lineno end] {
        incr lineno
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            error "$where: line $lineno: garbled row, [llength $fields] fields\
                   where $columns were expected: \"$line\""
        }
        for {set c 0} {$c < $columns} {incr c} {
            lset data $c end+1 [Number [lindex $fields $c] "$where: line $lineno"]
        }
    }
    set count [llength [lindex $data 0]]
    if {$count != $points} {
        error "$where: $count samples, not $points"
    }

    # check the sample times
    set step [expr {double($record) / $points}]
    set k 0
    foreach t [lindex $data 0] {
        if {abs($t - $k * $step) > 1e-9 * $record} {
            error "$where: sample $k is at $t s, not at $k * $step s"
        }
        incr k
    }

    # transform each vector and scale as ngspice does
    set spectra {}
    set zeros [lrepeat $points 0.0]
    for {set c 1} {$c < $columns} {incr c} {
        lassign [Fft [lindex $data $c] $zeros] re im
        set bins {}
        lappend bins [list [expr {[lindex $re 0] / $points}] 0.0]
        for {set k 1} {$k < $points / 2} {incr k} {
            lappend bins [list [expr {2.0 * [lindex $re $k] / $points}] \
                              [expr {2.0 * [lindex $im $k] / $points}]]
        }
        lappend bins [list [expr {2.0 * [lindex $re [expr {$points / 2}]] / $points}] 0.0]
        lappend spectra $bins
    }

    # write the frequency labels as ngspice does, k * N / ((N - 1) * record)
    set f1 [expr {double($points) / (($points - 1) * $record)}]
    set header frequency
    foreach name [lrange $names 1 end] {
        append header " $name $name"
    }
    if {[catch {open $spectrum_path w} out]} {
        error "spectrum file $spectrum_path: cannot write: $out"
    }
    puts $out $header
    for {set k 0} {$k <= $points / 2} {incr k} {
        set row [format %.10g [expr {$k * $f1}]]
        foreach bins $spectra {
            lassign [lindex $bins $k] re im
            append row " " [format %.10g $re] " " [format %.10g $im]
        }
        puts $out $row
    }
    close $out
    return $spectrum_path
}

package provide alotone::spectrum 1.0

# The input file: the one argument, or NAME in the run folder.
proc ::spectrum::input_path {argv name} {
    if {[llength $argv] > 1} {
        error "usage: tclsh [info script] ?FILE?"
    } elseif {[llength $argv] == 1} {
        return [lindex $argv 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        return [file join $::env(SIGNOFF_DIR) $name]
    }
    error "SIGNOFF_DIR is not set and no input file was given"
}
