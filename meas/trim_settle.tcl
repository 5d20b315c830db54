# Settling and glitch of a trim code change

source [file join [file dirname [file normalize [info script]]] spectrum.tcl]

namespace eval settle {
    variable carrier 2.0e9

    # envelope window, whole carrier periods
    variable periods 2

    # band around the final amplitude
    variable band_db 0.1

    # The amplitude 50 ns before the final window must already lie within
    # 0.02 dB of it, or else the final amplitude is not final and the
    # settling figure would read short.
    variable drift_db 0.02
    variable drift_span 50e-9

    # windows before the next edge (final amplitude) and before this one
    # (amplitude before the change), and the gap kept from either edge
    variable average 10e-9
    variable guard 2e-9
}

# Read the time, out and trim3 columns of a wrdata file
proc settle::read_record {path} {
    set where "record $path"
    if {![file exists $path]} {
        error "$where: missing"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set header {}
    set rows {}
    set lineno 0
    foreach line $lines {
        incr lineno
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {$header eq ""} {
            set header $words
            foreach name {time out trim3} {
                if {[lsearch -exact $header $name] < 0} {
                    error "$where: line $lineno: no column \"$name\" in \"$line\""
                }
            }
            continue
        }
        if {[llength $words] != [llength $header]} {
            error "$where: line $lineno: garbled row \"$line\""
        }
        lappend rows [lmap word $words {spectrum::Number $word "$where: line $lineno"}]
    }
    if {$header eq ""} {
        error "$where: empty"
    }
    if {[llength $rows] < 100} {
        error "$where: [llength $rows] rows"
    }
    set record [dict create]
    foreach name {time out trim3} {
        set column [lsearch -exact $header $name]
        dict set record $name [lmap row $rows {lindex $row $column}]
    }
    return $record
}

# Sample step, which must be even and hold a whole number of samples a period
proc settle::step {times} {
    variable carrier
    set count [llength $times]
    set step [expr {([lindex $times end] - [lindex $times 0]) / ($count - 1)}]
    for {set index 1} {$index < $count} {incr index} {
        set gap [expr {[lindex $times $index] - [lindex $times $index-1]}]
        if {abs($gap - $step) > 1e-3 * $step} {
            error "time step is not even at [lindex $times $index] s"
        }
    }
    set per_period [expr {1.0 / ($carrier * $step)}]
    if {abs($per_period - round($per_period)) > 1e-6 * $per_period} {
        error "step $step s does not divide the carrier period"
    }
    return $step
}

# Carrier amplitude over a sliding window; returns pairs of window centre
# time and amplitude
proc settle::envelope {times values step} {
    variable carrier
    variable periods
    set size [expr {round($periods / ($carrier * $step))}]
    set phase [expr {2 * acos(-1) * $carrier}]
    set inphase {}
    set quadrature {}
    foreach time $times value $values {
        lappend inphase [expr {$value * cos($phase * $time)}]
        lappend quadrature [expr {$value * sin($phase * $time)}]
    }
    set sum_i 0.0
    set sum_q 0.0
    for {set index 0} {$index < $size} {incr index} {
        set sum_i [expr {$sum_i + [lindex $inphase $index]}]
        set sum_q [expr {$sum_q + [lindex $quadrature $index]}]
    }
    set result {}
    set half [expr {($size - 1) * $step / 2.0}]
    for {set start 0} {$start + $size <= [llength $times]} {incr start} {
        lappend result [expr {[lindex $times $start] + $half}] \
            [expr {2.0 / $size * hypot($sum_i, $sum_q)}]
        if {$start + $size < [llength $times]} {
            set sum_i [expr {$sum_i - [lindex $inphase $start] + [lindex $inphase $start+$size]}]
            set sum_q [expr {$sum_q - [lindex $quadrature $start] + [lindex $quadrature $start+$size]}]
        }
    }
    return $result
}

# Times where trim3 crosses half its swing, each with its direction
proc settle::edges {times levels} {
    set low [tcl::mathfunc::min {*}$levels]
    set high [tcl::mathfunc::max {*}$levels]
    if {$high - $low < 0.5} {
        error "trim3 does not switch (swing [expr {$high - $low}] V)"
    }
    set middle [expr {($high + $low) / 2.0}]
    set edges {}
    for {set index 1} {$index < [llength $levels]} {incr index} {
        set before [lindex $levels $index-1]
        set after [lindex $levels $index]
        if {($before - $middle) * ($after - $middle) < 0 || ($after == $middle && $before != $middle)} {
            set t0 [lindex $times $index-1]
            set t1 [lindex $times $index]
            set time [expr {$t0 + ($middle - $before) / ($after - $before) * ($t1 - $t0)}]
            lappend edges $time [expr {$after > $before ? "up" : "down"}]
        }
    }
    return $edges
}

# Mean amplitude over window centres from start to end
proc settle::mean {envelope start end what} {
    set sum 0.0
    set count 0
    foreach {time amplitude} $envelope {
        if {$time >= $start && $time <= $end} {
            set sum [expr {$sum + $amplitude}]
            incr count
        }
    }
    if {$count == 0} {
        error "no envelope in the window $what"
    }
    return [expr {$sum / $count}]
}

# Settling, step and glitch of the change at edge, up to the next change
proc settle::change {envelope edge next start} {
    variable band_db
    variable drift_db
    variable drift_span
    variable average
    variable guard
    set stop [expr {$next - $guard}]
    if {$stop - $average - $drift_span <= $edge + $guard || $edge - $guard - $average < $start} {
        error [format "too little record around the change at %.2f ns" [expr {$edge * 1e9}]]
    }
    set before [mean $envelope [expr {$edge - $guard - $average}] [expr {$edge - $guard}] "before the change"]
    set final [mean $envelope [expr {$stop - $average}] $stop "after the change"]

    # final amplitude must be reached
    set earlier [mean $envelope [expr {$stop - $average - $drift_span}] [expr {$stop - $drift_span}] "before the final one"]
    if {abs(20 * log10($earlier / $final)) > $drift_db} {
        error [format "amplitude still moving %.4f dB in the last %.0f ns after the change at %.2f ns" \
            [expr {20 * log10($final / $earlier)}] [expr {$drift_span * 1e9}] [expr {$edge * 1e9}]]
    }

    # last window out of the band, and the largest departure beyond the span
    set low [expr {min($before, $final)}]
    set high [expr {max($before, $final)}]
    set last $edge
    set above 0.0
    set below 0.0
    foreach {time amplitude} $envelope {
        if {$time < $edge - $guard || $time > $stop} {
            continue
        }
        if {$time > $edge && abs(20 * log10($amplitude / $final)) > $band_db} {
            set last $time
        }
        set above [expr {max($above, 20 * log10($amplitude / $high))}]
        set below [expr {max($below, 20 * log10($low / $amplitude))}]
    }
    return [dict create settle_ns [expr {($last - $edge) * 1e9}] \
        step_db [expr {20 * log10($final / $before)}] \
        above_db $above below_db $below]
}

proc settle::figures {path} {
    set record [read_record $path]
    set times [dict get $record time]
    set step [step $times]
    set envelope [envelope $times [dict get $record out] $step]
    set edges [edges $times [dict get $record trim3]]
    if {[llength $edges] != 4 || [lindex $edges 1] eq [lindex $edges 3]} {
        error "want one rising and one falling edge of trim3, found\
            [expr {[llength $edges] / 2}] ([lmap {time way} $edges {set way}])"
    }

    set results [dict create]
    set limits [list [lindex $edges 2] [lindex $envelope end-1]]
    set starts [list [lindex $envelope 0] [lindex $edges 0]]
    foreach {edge way} $edges next $limits start $starts {
        dict set results $way [change $envelope $edge $next $start]
    }
    set figures [dict create]
    foreach way {up down} {
        dict set figures settle_${way}_ns [dict get $results $way settle_ns]
        dict set figures step_${way}_db [dict get $results $way step_db]
    }
    set above [expr {max([dict get $results up above_db], [dict get $results down above_db])}]
    set below [expr {max([dict get $results up below_db], [dict get $results down below_db])}]
    dict set figures settle_ns [expr {max([dict get $figures settle_up_ns], [dict get $figures settle_down_ns])}]
    dict set figures glitch_above_db $above
    dict set figures glitch_below_db $below
    dict set figures glitch_db [expr {max($above, $below)}]
    return $figures
}

proc main {argv} {
    set figures [settle::figures [spectrum::input_path $argv trim_settle.data]]
    foreach name {settle_ns settle_up_ns settle_down_ns step_up_db step_down_db glitch_db glitch_above_db glitch_below_db} {
        puts [format "%s = %.4f" $name [dict get $figures $name]]
    }
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {main $argv} message]} {
        puts stderr "trim_settle: $message"
        exit 1
    }
}
