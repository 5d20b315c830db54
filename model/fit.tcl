# Alotone model coefficient fit

source [file join [file dirname [file dirname [file normalize [info script]]]] meas spectrum.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] meas compress.tcl]

namespace eval ::fit {
    variable parameters {
        F1_HZ F2_HZ C3_1_RE C3_1_IM C3_2_RE C3_2_IM
        A_KNEE_V A_SAT_V I0_A K2_A_PER_V2 IOFF_A TSTART_S G_TABLE TRIM_TABLE
    }

    # parameters that hold a list of numbers, written as one string
    variable tables {G_TABLE TRIM_TABLE}
    variable bin_hz 10e6
    variable compress_hz 2.0e9

    # the band that the gain table must cover, and the trim codes
    variable band {1.8e9 2.2e9}
    variable codes 16
}

# Complex arithmetic on {re im} pairs
proc ::fit::cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}
proc ::fit::csub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}
proc ::fit::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc ::fit::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0.0} {
        error "division by a zero phasor"
    }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc ::fit::cconj {a} {
    list [lindex $a 0] [expr {-[lindex $a 1]}]
}
proc ::fit::cscale {a s} {
    list [expr {[lindex $a 0] * $s}] [expr {[lindex $a 1] * $s}]
}
proc ::fit::cabs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}
proc ::fit::cabs2 {a} {
    expr {[lindex $a 0] ** 2 + [lindex $a 1] ** 2}
}
proc ::fit::carg_deg {a} {
    expr {atan2([lindex $a 1], [lindex $a 0]) * 180.0 / acos(-1.0)}
}

# Print a progress line. Never print " = ", because the bench output is
# judged by its "name = number" lines.
proc ::fit::progress {text} {
    puts "fit: [string map {" = " " "} $text]"
    flush stdout
}

# Solve one side of the memoryless cubic. xa is the tone envelope on this
# side, xb the other tone, p the output tone and product the IM3 product
# beyond xa. Returns {c3 im3_dbc}.
proc ::fit::SideC3 {xa xb p product} {
    set r [cdiv $product $p]
    set level [expr {[cabs2 $xa] + 2.0 * [cabs2 $xb]}]
    set c3 [cdiv $r [csub [cmul $xa [cconj $xb]] [cscale $r $level]]]
    set im3 [expr {20.0 * log10(max([cabs $product], 1e-30) / [cabs $p])}]
    return [list $c3 $im3]
}

# Gain of one tone for a given c3: p = G * xa * (1 + c3 * (|xa|^2 + 2|xb|^2))
proc ::fit::ToneGain {xa xb p c3} {
    set level [expr {[cabs2 $xa] + 2.0 * [cabs2 $xb]}]
    cdiv $p [cmul $xa [cadd {1.0 0.0} [cscale $c3 $level]]]
}

# Read a two-tone spectrum at carrier fc. Returns a dict with x1 x2 (tone
# envelopes), p1 p2 (output tones), lower upper (IM3 products), and for
# each side c3 and IM3 in dBc (c3_lower, im3_lower, c3_upper, im3_upper).
proc ::fit::twotone {path fc} {
    variable bin_hz
    set where "two-tone spectrum $path"
    set k [expr {round($fc / $bin_hz)}]
    if {abs($fc - $k * $bin_hz) > 1e-6 * $fc} {
        error [format "%s: carrier %.6g GHz is not on the %g MHz bin grid" $where [expr {$fc / 1e9}] [expr {$bin_hz / 1e6}]]
    }
    set spec [spectrum::read $path]
    foreach vector {out emf} {
        if {$vector ni [dict get $spec names]} {
            error "$where: no vector \"$vector\" (has: [dict get $spec names])"
        }
    }

    # read the tones and products
    set x1 [cscale [spectrum::phasor $spec emf [expr {$k - 1}]] 0.5]
    set x2 [cscale [spectrum::phasor $spec emf [expr {$k + 1}]] 0.5]
    set p1 [spectrum::phasor $spec out [expr {$k - 1}]]
    set p2 [spectrum::phasor $spec out [expr {$k + 1}]]
    set lower [spectrum::phasor $spec out [expr {$k - 3}]]
    set upper [spectrum::phasor $spec out [expr {$k + 3}]]
    foreach {name value} [list "emf at bin [expr {$k - 1}]" $x1 "emf at bin [expr {$k + 1}]" $x2 \
                              "out at bin [expr {$k - 1}]" $p1 "out at bin [expr {$k + 1}]" $p2] {
        if {[cabs $value] < 1e-9} {
            error "$where: $name is zero, so the tones are missing"
        }
    }

    # solve each side
    lassign [SideC3 $x1 $x2 $p1 $lower] c3_lower im3_lower
    lassign [SideC3 $x2 $x1 $p2 $upper] c3_upper im3_upper
    return [dict create fc $fc x1 $x1 x2 $x2 p1 $p1 p2 $p2 lower $lower upper $upper \
                c3_lower $c3_lower im3_lower $im3_lower \
                c3_upper $c3_upper im3_upper $im3_upper]
}

# Carrier gain for a chosen c3: the mean of the two tones' gains
proc ::fit::carrier_gain {tones c3} {
    dict with tones {
        set g1 [ToneGain $x1 $x2 $p1 $c3]
        set g2 [ToneGain $x2 $x1 $p2 $c3]
    }
    cscale [cadd $g1 $g2] 0.5
}

# Wrap an angle in degrees into (-180, 180]
proc ::fit::wrap_deg {degrees} {
    set wrapped [expr {fmod($degrees, 360.0)}]
    if {$wrapped > 180.0} {
        set wrapped [expr {$wrapped - 360.0}]
    } elseif {$wrapped <= -180.0} {
        set wrapped [expr {$wrapped + 360.0}]
    }
    return $wrapped
}

# Read the S21 table of an AC sweep, as wrdata writes the complex vector
# s_2_1 with wr_singlescale and wr_vecnames. Returns a list of
# {hz db deg} rows with the phase unwrapped along frequency.
proc ::fit::gain_table {path} {
    variable band
    variable compress_hz
    set where "S21 table $path"
    if {![file exists $path]} {
        error "$where: missing"
    }
    if {[catch {open $path r} fh]} {
        error "$where: cannot open: $fh"
    }
    set lines [split [read $fh] \n]
    close $fh

    # header, then one row a frequency
    set rows {}
    set header ""
    set lineno 0
    foreach line $lines {
        incr lineno
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {$header eq ""} {
            set header $fields
            if {$header ne {frequency s_2_1 s_2_1}} {
                error "$where: line $lineno: header \"[join $fields]\" is not\
                       \"frequency s_2_1 s_2_1\""
            }
            continue
        }
        if {[llength $fields] != 3} {
            error "$where: line $lineno: garbled row, [llength $fields] fields where 3 were expected"
        }
        lassign [lmap field $fields {spectrum::Number $field "$where: line $lineno"}] hz re im
        if {[llength $rows] > 0 && $hz <= [lindex $rows end 0]} {
            error "$where: line $lineno: frequency [format %.6g $hz] Hz does not rise"
        }
        if {hypot($re, $im) == 0.0} {
            error "$where: line $lineno: S21 is zero"
        }
        lappend rows [list $hz [expr {20.0 * log10(hypot($re, $im))}] [carg_deg [list $re $im]]]
    }
    if {$header eq ""} {
        error "$where: empty"
    }
    if {[llength $rows] < 2} {
        error "$where: [llength $rows] rows, at least 2 are needed"
    }
    lassign $band low high
    if {[lindex $rows 0 0] > $low * (1 + 1e-9) || [lindex $rows end 0] < $high * (1 - 1e-9)} {
        error [format "%s: covers %.4g to %.4g GHz, not the band %.4g to %.4g GHz" $where \
            [expr {[lindex $rows 0 0] / 1e9}] [expr {[lindex $rows end 0] / 1e9}] \
            [expr {$low / 1e9}] [expr {$high / 1e9}]]
    }

    # unwrap the phase, so that the model interpolates between neighbours
    set previous [lindex $rows 0 2]
    for {set i 1} {$i < [llength $rows]} {incr i} {
        set phase [expr {$previous + [wrap_deg [expr {[lindex $rows $i 2] - $previous}]]}]
        lset rows $i 2 $phase
        set previous $phase
    }
    return $rows
}

# Gain at hz from a table of {hz db deg} rows, linear in dB and in phase
# between neighbours, as the model interpolates. Returns {re im}.
proc ::fit::gain_at {rows hz} {
    if {$hz < [lindex $rows 0 0] || $hz > [lindex $rows end 0]} {
        error [format "%.6g GHz is outside the gain table" [expr {$hz / 1e9}]]
    }
    for {set i 1} {$i < [llength $rows] - 1 && $hz > [lindex $rows $i 0]} {incr i} {}
    lassign [lindex $rows [expr {$i - 1}]] f1 db1 deg1
    lassign [lindex $rows $i] f2 db2 deg2
    set t [expr {($hz - $f1) / ($f2 - $f1)}]
    set magnitude [expr {pow(10.0, ($db1 + $t * ($db2 - $db1)) / 20.0)}]
    set phase [expr {($deg1 + $t * [wrap_deg [expr {$deg2 - $deg1}]]) * acos(-1.0) / 180.0}]
    list [expr {$magnitude * cos($phase)}] [expr {$magnitude * sin($phase)}]
}

# Read the gain factors of the trim codes from the log of the trim deck,
# which prints s21_code<n>_db and s21_code<n>_deg once for every code.
# Returns a list of {db deg} pairs, each code against code 0.
proc ::fit::trim_table {path} {
    variable codes
    set where "trim log $path"
    if {![file exists $path]} {
        error "$where: missing"
    }
    if {[catch {open $path r} fh]} {
        error "$where: cannot open: $fh"
    }
    set text [read $fh]
    close $fh

    # one figure of each name
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(s21_code(\d+)_(db|deg))\s*=\s*(\S*)} $line -> name code unit value]} {
            continue
        }
        if {$code >= $codes} {
            error "$where: \"[string trim $line]\": there is no code $code"
        }
        if {[dict exists $figures $name]} {
            error "$where: $name is printed twice"
        }
        dict set figures $name [spectrum::Number $value "$where: $name"]
    }
    set factors {}
    for {set code 0} {$code < $codes} {incr code} {
        foreach unit {db deg} {
            if {![dict exists $figures s21_code${code}_$unit]} {
                error "$where: s21_code${code}_$unit is missing"
            }
        }
        lappend factors [list \
            [expr {[dict get $figures s21_code${code}_db] - [dict get $figures s21_code0_db]}] \
            [wrap_deg [expr {[dict get $figures s21_code${code}_deg] - [dict get $figures s21_code0_deg]}]]]
    }
    return $factors
}

# Output envelope of the model's compression for an undistorted amplitude a
proc ::fit::compression {a knee sat} {
    if {$a <= $knee} {
        return $a
    }
    set span [expr {$sat - $knee}]
    expr {$knee + $span * tanh(($a - $knee) / $span)}
}

# Sum of squared dB errors of the compression over the table's rows
proc ::fit::CompressionCost {drive target knee sat} {
    set cost 0.0
    foreach u $drive y $target {
        set e [expr {20.0 * log10([compression $u $knee $sat] / $y)}]
        set cost [expr {$cost + $e * $e}]
    }
    return $cost
}

# Fit A_KNEE_V and A_SAT_V. drive is the list of undistorted output
# amplitudes u, target the measured output amplitudes. The search runs on
# the knee and the log of the span sat - knee inside fixed bounds. Returns
# {knee sat rms_db}.
proc ::fit::fit_compression {drive target} {
    set umax [tcl::mathfunc::max {*}$drive]
    set ymax [tcl::mathfunc::max {*}$target]
    set bounds [list [expr {0.01 * $umax}] $umax \
                     [expr {log(0.01 * $ymax)}] [expr {log(10.0 * $ymax)}]]
    lassign $bounds klo khi llo lhi

    # scan a coarse grid
    set steps 40
    set best {}
    for {set i 0} {$i <= $steps} {incr i} {
        set knee [expr {$klo + ($khi - $klo) * $i / $steps}]
        for {set j 0} {$j <= $steps} {incr j} {
            set logspan [expr {$llo + ($lhi - $llo) * $j / $steps}]
            set cost [CompressionCost $drive $target $knee [expr {$knee + exp($logspan)}]]
            if {$best eq "" || $cost < [lindex $best 2]} {
                set best [list $knee $logspan $cost]
            }
        }
    }

    # refine by a pattern search, doubling the steps after a move and
    # halving them after a miss
    lassign $best knee logspan cost
    set dk_max [expr {($khi - $klo) / $steps}]
    set dl_max [expr {($lhi - $llo) / $steps}]
    set dk $dk_max
    set dl $dl_max
    set converged 0
    for {set iteration 0} {$iteration < 5000} {incr iteration} {
        set moved 0
        foreach {ddk ddl} [list $dk 0 -$dk 0 0 $dl 0 -$dl] {
            set k2 [expr {min(max($knee + $ddk, $klo), $khi)}]
            set l2 [expr {min(max($logspan + $ddl, $llo), $lhi)}]
            set c2 [CompressionCost $drive $target $k2 [expr {$k2 + exp($l2)}]]
            if {$c2 < $cost} {
                lassign [list $k2 $l2 $c2] knee logspan cost
                set moved 1
                break
            }
        }
        if {$moved} {
            set dk [expr {min(2.0 * $dk, $dk_max)}]
            set dl [expr {min(2.0 * $dl, $dl_max)}]
        } else {
            set dk [expr {$dk / 2.0}]
            set dl [expr {$dl / 2.0}]
            if {$dk < 1e-9 * $umax && $dl < 1e-9} {
                set converged 1
                break
            }
        }
    }
    if {!$converged} {
        error "the compression fit did not converge in 5000 steps"
    }

    # refuse an answer that sits on a bound of the search
    foreach {value lo hi name} [list $knee $klo $khi "knee" $logspan $llo $lhi "saturation"] {
        if {abs($value - $lo) < 1e-6 * ($hi - $lo) || abs($value - $hi) < 1e-6 * ($hi - $lo)} {
            error "the compression fit did not converge: the $name sits on a\
                   bound of its search"
        }
    }
    set rms [expr {sqrt($cost / [llength $drive])}]
    return [list $knee [expr {$knee + exp($logspan)}] $rms]
}

# Interpolate c3 at fc as the model does, real and imaginary parts linearly
proc ::fit::interpolate_c3 {f1 c3_1 f2 c3_2 fc} {
    set t [expr {($fc - $f1) / ($f2 - $f1)}]
    cadd $c3_1 [cscale [csub $c3_2 $c3_1] $t]
}

# Fit compression and supply current from a compress table, given c3 at
# the table's frequency. Returns a dict: g0_db ip1db_dbm knee sat rms_db
# i0 k2 rows_k2.
proc ::fit::compress {path c3} {
    # read the table and its 1 dB point as meas/compress.tcl does
    if {[catch {
        set rows [::read_table $path]
        set g0_db [::small_signal_gain $rows]
        set ip1db [lindex [::one_db_point $rows] 0]
    } message]} {
        error "compress table $path: $message"
    }
    set g0 [expr {pow(10.0, $g0_db / 20.0)}]

    # fit the compression on every row
    set drive {}
    set measured {}
    foreach row $rows {
        set x [spectrum::volts [lindex $row 0]]
        set cubic [cabs [cadd {1.0 0.0} [cscale $c3 [expr {$x * $x}]]]]
        lappend drive [expr {$g0 * $x * $cubic}]
        lappend measured [spectrum::volts [lindex $row 1]]
    }
    lassign [fit_compression $drive $measured] knee sat rms

    # fit the supply current up to the 1 dB point
    set i0 [expr {([lindex $rows 0 6] + [lindex $rows 1 6]) / 2.0 * 1e-3}]
    set sxy 0.0
    set sxx 0.0
    set used 0
    foreach row $rows {
        if {[lindex $row 0] > $ip1db} {
            break
        }
        set x2 [expr {[spectrum::volts [lindex $row 0]] ** 2}]
        set sxy [expr {$sxy + ([lindex $row 6] * 1e-3 - $i0) * $x2}]
        set sxx [expr {$sxx + $x2 * $x2}]
        incr used
    }
    if {$used < 3} {
        error "compress table $path: $used rows up to the 1 dB point, at least 3\
               are needed for the current fit"
    }
    return [dict create g0_db $g0_db ip1db_dbm $ip1db knee $knee sat $sat \
                rms_db $rms i0 $i0 k2 [expr {$sxy / $sxx}] rows_k2 $used]
}

# Run the whole fit. options is a dict of the script's options without the
# leading dash. Returns the coefficient dict.
proc ::fit::run {options} {
    variable compress_hz
    set f1 [dict get $options f1]
    set f2 [dict get $options f2]
    if {$f1 >= $f2} {
        error "-f1 ($f1 Hz) must be below -f2 ($f2 Hz)"
    }
    if {$compress_hz < $f1 || $compress_hz > $f2} {
        error [format "the compress table at %g GHz is outside -f1 to -f2 (%g to %g GHz)" [expr {$compress_hz / 1e9}] [expr {$f1 / 1e9}] [expr {$f2 / 1e9}]]
    }

    # solve the cubic at each fit frequency
    set tones {}
    foreach f [list $f1 $f2] path [list [dict get $options twotone1] [dict get $options twotone2]] {
        set t [twotone $path $f]
        progress [format "two-tone at %.4g GHz: c3 lower %.4g 1/V^2 at %.2f deg (IM3 %.2f dBc),\
            upper %.4g 1/V^2 at %.2f deg (IM3 %.2f dBc)" [expr {$f / 1e9}] \
            [cabs [dict get $t c3_lower]] [carg_deg [dict get $t c3_lower]] [dict get $t im3_lower] \
            [cabs [dict get $t c3_upper]] [carg_deg [dict get $t c3_upper]] [dict get $t im3_upper]]
        lappend tones $t
    }

    # keep the side whose IM3 is worse over both frequencies
    set sum_lower [expr {[dict get [lindex $tones 0] im3_lower] + [dict get [lindex $tones 1] im3_lower]}]
    set sum_upper [expr {[dict get [lindex $tones 0] im3_upper] + [dict get [lindex $tones 1] im3_upper]}]
    set side [expr {$sum_upper > $sum_lower ? "upper" : "lower"}]
    progress [format "keeping the %s side's c3 (IM3 summed over both frequencies:\
        lower %.2f dB, upper %.2f dB)" $side $sum_lower $sum_upper]
    set c3_1 [dict get [lindex $tones 0] c3_$side]
    set c3_2 [dict get [lindex $tones 1] c3_$side]

    # gain from the AC sweep
    set gains [gain_table [dict get $options gain]]
    progress [format "S21 table: %d points from %.4g to %.4g GHz" [llength $gains] \
        [expr {[lindex $gains 0 0] / 1e9}] [expr {[lindex $gains end 0] / 1e9}]]
    foreach f [list $f1 $f2] c3 [list $c3_1 $c3_2] {
        set g [gain_at $gains $f]
        progress [format "at %.4g GHz: G %.4f dB at %.2f deg, c3 %.4g 1/V^2 at %.2f deg" \
            [expr {$f / 1e9}] [expr {20.0 * log10([cabs $g])}] [carg_deg $g] \
            [cabs $c3] [carg_deg $c3]]
    }

    # trim factors
    if {[dict get $options trim] eq "none"} {
        progress "the core has no trim, so every code has the gain of code 0"
        set factors [lrepeat 16 {0.0 0.0}]
    } else {
        set factors [trim_table [dict get $options trim]]
        progress [format "trim: code 15 at %.3f dB and %.2f deg against code 0" {*}[lindex $factors end]]
    }

    # fit compression and current at 2.0 GHz
    set c3_mid [interpolate_c3 $f1 $c3_1 $f2 $c3_2 $compress_hz]
    set c [compress [dict get $options compress] $c3_mid]
    progress [format "compress table: small-signal gain %.3f dB, input 1 dB point %.2f dBm" \
        [dict get $c g0_db] [dict get $c ip1db_dbm]]
    progress [format "compression: knee %.4f V, saturation %.4f V, rms error %.3f dB" \
        [dict get $c knee] [dict get $c sat] [dict get $c rms_db]]
    progress [format "supply current: %.3f mA quiescent, %.4f A/V^2 over %d rows" \
        [expr {[dict get $c i0] * 1e3}] [dict get $c k2] [dict get $c rows_k2]]

    return [dict create \
        F1_HZ $f1 F2_HZ $f2 \
        C3_1_RE [lindex $c3_1 0] C3_1_IM [lindex $c3_1 1] \
        C3_2_RE [lindex $c3_2 0] C3_2_IM [lindex $c3_2 1] \
        A_KNEE_V [dict get $c knee] A_SAT_V [dict get $c sat] \
        I0_A [dict get $c i0] K2_A_PER_V2 [dict get $c k2] \
        IOFF_A [expr {[dict get $options ioff_ua] * 1e-6}] \
        TSTART_S [expr {[dict get $options tstart_ns] * 1e-9}] \
        G_TABLE [concat {*}$gains] TRIM_TABLE [concat {*}$factors]]
}

# The macro ALOTONE_COEFFS of the given parameters, numbers two to a line
# and each table on a line of its own
proc ::fit::macro {coeffs names} {
    variable tables
    set numbers {}
    set lines {}
    foreach name $names {
        if {![dict exists $coeffs $name]} {
            error "coefficient $name is missing"
        }
        set value [dict get $coeffs $name]
        if {$name in $tables} {
            lappend lines ".$name\(\"[join [lmap number $value {format %.10g $number}]]\"\)"
        } elseif {[string is integer -strict $value]} {
            lappend numbers ".$name\($value\)"
        } else {
            lappend numbers ".$name\([format %.10g $value]\)"
        }
    }
    set body {}
    for {set i 0} {$i < [llength $numbers]} {incr i 2} {
        lappend body [join [lrange $numbers $i [expr {$i + 1}]] {, }]
    }
    lappend body {*}$lines
    return "`define ALOTONE_COEFFS \\\n    [join $body ", \\\n    "]\n"
}

# Write the coefficient file
proc ::fit::write_coeffs {path corner source coeffs} {
    variable parameters
    set text "// Alotone model coefficients, corner $corner\n"
    append text "// Generated by model/fit.tcl from $source. Do not edit.\n"
    append text [macro $coeffs $parameters]
    if {[catch {open $path w} fh]} {
        error "cannot write $path: $fh"
    }
    puts -nonewline $fh $text
    close $fh
    return $path
}

# Read a coefficient file back. Returns a dict NAME -> value, a table as a
# list of numbers. names are the parameters that the file must hold.
proc ::fit::read_coeffs {path {names ""}} {
    variable parameters
    variable tables
    variable codes
    if {$names eq ""} {
        set names $parameters
    }
    set where "coefficient file $path"
    if {![file exists $path]} {
        error "$where: missing"
    }
    if {[catch {open $path r} fh]} {
        error "$where: cannot open: $fh"
    }
    set lines [split [read $fh] \n]
    close $fh

    # find the macro
    set start [lsearch -regexp $lines {^\s*`define\s+ALOTONE_COEFFS\s*\\\s*$}]
    if {$start < 0} {
        error "$where: no line \"`define ALOTONE_COEFFS \\\""
    }

    # collect the continued lines of its body
    set coeffs [dict create]
    set lineno [expr {$start + 1}]
    set continued 1
    while {$continued} {
        if {$lineno >= [llength $lines]} {
            error "$where: the macro ends after a backslash"
        }
        set line [lindex $lines $lineno]
        incr lineno
        set continued [regexp {\\\s*$} $line]
        set body [string trim [regsub {\\\s*$} $line ""]]
        if {$continued} {
            if {![regsub {,$} $body "" body]} {
                error "$where: line $lineno: no comma before the backslash: \"$line\""
            }
        }
        foreach item [split $body ,] {
            set item [string trim $item]
            if {[regexp {^\.([A-Za-z0-9_]+)\(\s*"([^"]*)"\s*\)$} $item -> name value]} {
                if {$name ni $tables} {
                    error "$where: line $lineno: $name is not a table"
                }
                set value [lmap field [regexp -all -inline {\S+} $value] \
                               {spectrum::Number $field "$where: line $lineno: $name"}]
            } elseif {[regexp {^\.([A-Za-z0-9_]+)\(\s*(\S+)\s*\)$} $item -> name value]} {
                if {$name in $tables} {
                    error "$where: line $lineno: $name is a table, not a number"
                }
                set value [spectrum::Number $value "$where: line $lineno: $name"]
            } else {
                error "$where: line $lineno: garbled item \"$item\""
            }
            if {$name ni $names} {
                error "$where: line $lineno: unknown parameter $name"
            }
            if {[dict exists $coeffs $name]} {
                error "$where: line $lineno: $name given twice"
            }
            dict set coeffs $name $value
        }
    }
    foreach name $names {
        if {![dict exists $coeffs $name]} {
            error "$where: parameter $name is missing"
        }
    }

    # the tables' shapes
    if {"G_TABLE" in $names} {
        set table [dict get $coeffs G_TABLE]
        if {[llength $table] < 6 || [llength $table] % 3 != 0} {
            error "$where: G_TABLE holds [llength $table] numbers, not rows of frequency, dB and degrees"
        }
        for {set i 3} {$i < [llength $table]} {incr i 3} {
            if {[lindex $table $i] <= [lindex $table [expr {$i - 3}]]} {
                error "$where: the frequencies of G_TABLE do not rise"
            }
        }
    }
    if {"TRIM_TABLE" in $names && [llength [dict get $coeffs TRIM_TABLE]] != 2 * $codes} {
        error "$where: TRIM_TABLE holds [llength [dict get $coeffs TRIM_TABLE]] numbers, not dB and degrees of $codes codes"
    }
    return $coeffs
}

# Parse the script's options. Returns a dict without the leading dashes.
proc ::fit::parse_options {argv} {
    set usage "usage: tclsh model/fit.tcl -corner NAME -f1 HZ -twotone1 PATH\
        -f2 HZ -twotone2 PATH -gain PATH -compress PATH -trim PATH|none\
        -ioff_ua N -tstart_ns N -out DIR"
    set names {corner f1 twotone1 f2 twotone2 gain compress trim ioff_ua tstart_ns out}
    set options [dict create]
    for {set i 0} {$i < [llength $argv]} {incr i 2} {
        set option [lindex $argv $i]
        set name [string range $option 1 end]
        if {[string index $option 0] ne "-" || $name ni $names} {
            error "unknown option \"$option\" ($usage)"
        }
        if {$i + 1 >= [llength $argv]} {
            error "option $option has no value"
        }
        dict set options $name [lindex $argv [expr {$i + 1}]]
    }
    foreach name $names {
        if {![dict exists $options $name]} {
            error "missing option -$name ($usage)"
        }
    }
    foreach name {f1 f2 ioff_ua tstart_ns} {
        dict set options $name [spectrum::Number [dict get $options $name] "option -$name"]
    }
    if {![regexp {^\w+$} [dict get $options corner]]} {
        error "option -corner: \"[dict get $options corner]\" is not a corner name"
    }
    if {[dict get $options ioff_ua] < 0} {
        error "option -ioff_ua: the off current must not be negative"
    }
    if {[dict get $options tstart_ns] <= 0} {
        error "option -tstart_ns: the start-up time must be positive"
    }
    return $options
}

proc ::fit::main {argv} {
    set options [parse_options $argv]
    set folders {}
    set here [file split [pwd]]
    foreach name {twotone1 twotone2 gain compress trim} {
        if {[dict get $options $name] eq "none"} {
            continue
        }
        set folder [file split [file dirname [file normalize [dict get $options $name]]]]

        # name folders below the working folder relative to it
        if {[lrange $folder 0 [llength $here]-1] eq $here && [llength $folder] > [llength $here]} {
            set folder [lrange $folder [llength $here] end]
        }
        set folder [file join {*}$folder]
        if {$folder ni $folders} {
            lappend folders $folder
        }
    }
    set coeffs [run $options]
    set out [dict get $options out]
    file mkdir $out
    set path [write_coeffs [file join $out coeffs.svh] [dict get $options corner] \
                  [join $folders ", "] $coeffs]
    read_coeffs $path
    progress "wrote $path"
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {::fit::main $argv} message]} {
        puts stderr "fit: [string map {\n " "} $message]"
        exit 1
    }
}
