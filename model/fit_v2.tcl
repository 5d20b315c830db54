# Alotone model fit, second version

source [file join [file dirname [file normalize [info script]]] fit.tcl]

namespace eval ::fit_v2 {
    # powers of |x|^2 in the polynomial, P3 to P9
    variable powers 4

    # carrier of the drive sweep, and the tones' offset from it
    variable carrier 2.0e9
    variable offset_hz 10e6

    # samples of one period of the envelope, enough for the ninth order
    variable samples 64

    # levels the sweep must hold
    variable fewest 4
    variable most 6

    variable names {VERSION FIT_HZ X_MAX_V P3_RE P3_IM P5_RE P5_IM P7_RE P7_IM P9_RE P9_IM MEM_RE MEM_IM}
}

# Envelope of two tones over one period of the offset: x(t) = x1 e^-jwt + x2 e^jwt.
# Returns a list of {x_re x_im power slope}, the slope of |x|^2 in V^2/s.
proc ::fit_v2::envelope {x1 x2} {
    variable samples
    variable offset_hz
    set pi [expr {acos(-1.0)}]
    set w [expr {2.0 * $pi * $offset_hz}]
    set cross [fit::cmul $x1 [fit::cconj $x2]]
    set points {}
    for {set m 0} {$m < $samples} {incr m} {
        set angle [expr {2.0 * $pi * $m / $samples}]
        set down [list [expr {cos($angle)}] [expr {-sin($angle)}]]
        set up [fit::cconj $down]
        set x [fit::cadd [fit::cmul $x1 $down] [fit::cmul $x2 $up]]

        # |x|^2 = |x1|^2 + |x2|^2 + 2 Re(x1 conj(x2) e^-j2wt), and its slope
        set turn [fit::cmul $cross [fit::cmul $down $down]]
        set power [fit::cabs2 $x]
        set slope [expr {4.0 * $w * [lindex $turn 1]}]
        lappend points [list {*}$x $power $slope]
    }
    return $points
}

# Bins -1, +1, -3 and +3 of the offset in a sampled envelope, as {re im} each
proc ::fit_v2::bins {values} {
    variable samples
    set pi [expr {acos(-1.0)}]
    set result {}
    foreach bin {-1 1 -3 3} {
        set sum {0.0 0.0}
        set m 0
        foreach value $values {
            set angle [expr {-2.0 * $pi * $bin * $m / $samples}]
            set sum [fit::cadd $sum [fit::cmul $value [list [expr {cos($angle)}] [expr {sin($angle)}]]]]
            incr m
        }
        lappend result [fit::cscale $sum [expr {1.0 / $samples}]]
    }
    return $result
}

# Columns of the fit at one level: the bins of x, x q^k (q = |x|^2/scale)
# and x d|x|^2/dt, each column a list of four bins
proc ::fit_v2::columns {x1 x2 scale} {
    variable powers
    set points [envelope $x1 $x2]
    set columns [list [bins [lmap point $points {lrange $point 0 1}]]]
    for {set k 1} {$k <= $powers} {incr k} {
        lappend columns [bins [lmap point $points {
            fit::cscale [lrange $point 0 1] [expr {pow([lindex $point 2] / $scale, $k)}]
        }]]
    }
    lappend columns [bins [lmap point $points {fit::cscale [lrange $point 0 1] [lindex $point 3]}]]
    return $columns
}

# Solve the complex least-squares problem rows * b = targets, each row
# weighted by 1/|target|. Columns are scaled to unit length first.
proc ::fit_v2::solve {rows targets} {
    set count [llength [lindex $rows 0]]

    # real equations: two a complex row, unknowns re and im of each column
    set equations {}
    set values {}
    foreach row $rows target $targets {
        set weight [expr {1.0 / [fit::cabs $target]}]
        set real {}
        set imaginary {}
        foreach a $row {
            lassign [fit::cscale $a $weight] re im
            lappend real $re [expr {-$im}]
            lappend imaginary $im $re
        }
        lappend equations $real $imaginary
        lappend values [expr {[lindex $target 0] * $weight}] [expr {[lindex $target 1] * $weight}]
    }
    set n [expr {2 * $count}]
    set norms {}
    for {set j 0} {$j < $n} {incr j} {
        set sum 0.0
        foreach equation $equations {
            set sum [expr {$sum + [lindex $equation $j] ** 2}]
        }
        if {$sum == 0.0} {
            error "the fit has a column of zeros, so the sweep does not determine it"
        }
        lappend norms [expr {sqrt($sum)}]
    }

    # normal equations
    set matrix {}
    for {set i 0} {$i < $n} {incr i} {
        set line {}
        for {set j 0} {$j < $n} {incr j} {
            set sum 0.0
            foreach equation $equations {
                set sum [expr {$sum + [lindex $equation $i] * [lindex $equation $j]}]
            }
            lappend line [expr {$sum / ([lindex $norms $i] * [lindex $norms $j])}]
        }
        set sum 0.0
        foreach equation $equations value $values {
            set sum [expr {$sum + [lindex $equation $i] * $value}]
        }
        lappend line [expr {$sum / [lindex $norms $i]}]
        lappend matrix $line
    }

    # Gaussian elimination with partial pivoting
    for {set c 0} {$c < $n} {incr c} {
        set pivot $c
        for {set r [expr {$c + 1}]} {$r < $n} {incr r} {
            if {abs([lindex $matrix $r $c]) > abs([lindex $matrix $pivot $c])} {
                set pivot $r
            }
        }
        if {abs([lindex $matrix $pivot $c]) < 1e-12} {
            error "the fit is singular: the sweep's levels do not separate the polynomial's terms"
        }
        set line [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $c]
        lset matrix $c $line
        for {set r 0} {$r < $n} {incr r} {
            if {$r == $c} {
                continue
            }
            set factor [expr {[lindex $matrix $r $c] / [lindex $matrix $c $c]}]
            if {$factor == 0.0} {
                continue
            }
            set other [lindex $matrix $r]
            for {set j $c} {$j <= $n} {incr j} {
                lset other $j [expr {[lindex $other $j] - $factor * [lindex $matrix $c $j]}]
            }
            lset matrix $r $other
        }
    }
    set answer {}
    for {set j 0} {$j < $count} {incr j} {
        set re [expr {[lindex $matrix [expr {2 * $j}] $n] / [lindex $matrix [expr {2 * $j}] [expr {2 * $j}]] / [lindex $norms [expr {2 * $j}]]}]
        set im [expr {[lindex $matrix [expr {2 * $j + 1}] $n] / [lindex $matrix [expr {2 * $j + 1}] [expr {2 * $j + 1}]] / [lindex $norms [expr {2 * $j + 1}]]}]
        lappend answer [list $re $im]
    }
    return $answer
}

# Output bins -1, +1, -3, +3 of the model y = g x (1 + sum P_k |x|^2k + mem d|x|^2/dt)
# for tone envelopes x1 and x2. polynomial is the list P3, P5, P7, P9.
proc ::fit_v2::predict {g polynomial mem x1 x2} {
    set columns [columns $x1 $x2 1.0]
    set result {}
    for {set b 0} {$b < 4} {incr b} {
        set sum [lindex $columns 0 $b]
        set k 1
        foreach p $polynomial {
            set sum [fit::cadd $sum [fit::cmul $p [lindex $columns $k $b]]]
            incr k
        }
        set sum [fit::cadd $sum [fit::cmul $mem [lindex $columns end $b]]]
        lappend result [fit::cmul $g $sum]
    }
    return $result
}

# IM3 of each side in dBc from bins {tone1 tone2 lower upper}
proc ::fit_v2::im3 {bins} {
    lassign $bins p1 p2 lower upper
    list [expr {20.0 * log10([fit::cabs $lower] / [fit::cabs $p1])}] \
         [expr {20.0 * log10([fit::cabs $upper] / [fit::cabs $p2])}]
}

# Fit the polynomial and the memory term to two-tone spectra at the
# carrier. Returns a dict: g (the fit's own gain), polynomial, mem, x_max
# and levels, a list of dicts with the tones and both sides' IM3, measured
# and fitted.
proc ::fit_v2::fit {spectra} {
    variable carrier
    variable powers
    variable fewest
    variable most
    if {[llength $spectra] < $fewest || [llength $spectra] > $most} {
        error "the sweep holds [llength $spectra] levels, not $fewest to $most"
    }

    # read every level
    set tones {}
    set x_max 0.0
    foreach path $spectra {
        set t [fit::twotone $path $carrier]
        lappend tones $t
        set x_max [expr {max($x_max, [fit::cabs [dict get $t x1]] + [fit::cabs [dict get $t x2]])}]
    }
    set scale [expr {$x_max * $x_max}]

    # equations of every level's tones and products
    set rows {}
    set targets {}
    foreach t $tones {
        set columns [columns [dict get $t x1] [dict get $t x2] $scale]
        foreach b {0 1 2 3} measured [list [dict get $t p1] [dict get $t p2] \
                                             [dict get $t lower] [dict get $t upper]] {
            if {[fit::cabs $measured] == 0.0} {
                error "[dict get $t fc] Hz two-tone: a product is exactly zero"
            }
            lappend rows [lmap column $columns {lindex $column $b}]
            lappend targets $measured
        }
    }
    set answer [solve $rows $targets]

    # coefficients against the fit's own gain, in V^-2k
    set g [lindex $answer 0]
    set polynomial {}
    for {set k 1} {$k <= $powers} {incr k} {
        lappend polynomial [fit::cscale [fit::cdiv [lindex $answer $k] $g] [expr {pow($scale, -$k)}]]
    }
    set mem [fit::cdiv [lindex $answer end] $g]

    # measured against fitted, level by level
    set levels {}
    foreach t $tones path $spectra {
        set fitted [predict $g $polynomial $mem [dict get $t x1] [dict get $t x2]]
        lassign [im3 [list [dict get $t p1] [dict get $t p2] [dict get $t lower] [dict get $t upper]]] lower upper
        lassign [im3 $fitted] fit_lower fit_upper
        lappend levels [dict create path $path \
            pout_dbm [spectrum::dbm [expr {min([fit::cabs [dict get $t p1]], [fit::cabs [dict get $t p2]])}]] \
            pin_dbm [spectrum::dbm [fit::cabs [dict get $t x1]]] \
            lower $lower upper $upper fit_lower $fit_lower fit_upper $fit_upper]
    }
    return [dict create g $g polynomial $polynomial mem $mem x_max $x_max levels $levels]
}

# The second version's coefficients: the first version's of the same
# corner, with the polynomial, the memory term and the fit's range
proc ::fit_v2::coefficients {first result} {
    variable carrier
    set coeffs $first
    dict set coeffs VERSION 2
    dict set coeffs FIT_HZ $carrier
    dict set coeffs X_MAX_V [dict get $result x_max]
    foreach name {P3 P5 P7 P9} p [dict get $result polynomial] {
        dict set coeffs ${name}_RE [lindex $p 0]
        dict set coeffs ${name}_IM [lindex $p 1]
    }
    dict set coeffs MEM_RE [lindex [dict get $result mem] 0]
    dict set coeffs MEM_IM [lindex [dict get $result mem] 1]
    return $coeffs
}

proc ::fit_v2::write {path corner run coeffs} {
    variable names
    set text "// Alotone model coefficients, second version, corner $corner\n"
    append text "// Generated by model/fit_v2.tcl from $run. Do not edit.\n"
    append text [fit::macro $coeffs [concat $names $fit::parameters]]
    file mkdir [file dirname $path]
    if {[catch {open $path w} fh]} {
        error "cannot write $path: $fh"
    }
    puts -nonewline $fh $text
    close $fh
    return $path
}

proc ::fit_v2::parse_options {argv} {
    set usage "usage: tclsh model/fit_v2.tcl -corner NAME -coeffs PATH -twotone PATH ...\
        -run TEXT -out PATH"
    set options [dict create twotone {}]
    for {set i 0} {$i < [llength $argv]} {incr i 2} {
        set option [lindex $argv $i]
        set name [string range $option 1 end]
        if {[string index $option 0] ne "-" || $name ni {corner coeffs twotone run out}} {
            error "unknown option \"$option\" ($usage)"
        }
        if {$i + 1 >= [llength $argv]} {
            error "option $option has no value"
        }
        if {$name eq "twotone"} {
            dict lappend options twotone [lindex $argv [expr {$i + 1}]]
        } else {
            dict set options $name [lindex $argv [expr {$i + 1}]]
        }
    }
    foreach name {corner coeffs run out} {
        if {![dict exists $options $name]} {
            error "missing option -$name ($usage)"
        }
    }
    if {![regexp {^\w+$} [dict get $options corner]]} {
        error "option -corner: \"[dict get $options corner]\" is not a corner name"
    }
    return $options
}

proc ::fit_v2::main {argv} {
    set options [parse_options $argv]
    set first [fit::read_coeffs [dict get $options coeffs]]
    fit::progress "first version's coefficients from [dict get $options coeffs]"
    set result [fit [dict get $options twotone]]
    foreach level [dict get $result levels] {
        fit::progress [format "%.2f dBm a tone out: IM3 lower %.2f dBc, fitted %.2f; upper %.2f dBc, fitted %.2f" \
            [dict get $level pout_dbm] [dict get $level lower] [dict get $level fit_lower] \
            [dict get $level upper] [dict get $level fit_upper]]
    }
    set coeffs [coefficients $first $result]
    set path [write [dict get $options out] [dict get $options corner] [dict get $options run] $coeffs]
    fit::read_coeffs $path [concat $fit_v2::names $fit::parameters]
    fit::progress "wrote $path"
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {::fit_v2::main $argv} message]} {
        puts stderr "fit: [string map {\n " "} $message]"
        exit 1
    }
}
