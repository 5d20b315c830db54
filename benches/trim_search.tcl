# Alotone trim search

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model bench.tcl]
fconfigure stdout -buffering line

namespace eval trim {
    variable codes 16
    variable highest 15

    # range that the steps are judged over
    variable range_db 3.5
}

proc bench::say {message} {
    puts "trim: $message"
}

# Run one deck; returns its log
# bench::ngspice refuses lines that start with Error, but an aborted
# analysis prints no such line and the control block runs on.
proc trim::ngspice {deck} {
    set log [bench::ngspice $deck]
    foreach line [split $log \n] {
        if {[regexp -nocase {timestep too small|simulation\(s\) aborted|simulation interrupted} $line]} {
            error "[file tail $deck]: \"[string trim $line]\""
        }
    }
    return $log
}

proc trim::setup {} {
    set bench::dir [bench::need_env SIGNOFF_DIR]
    set bench::header [bench::need_env SIGNOFF_HEADER]
    set bench::netlist [bench::need_env SIGNOFF_NETLIST]
    bench::need_env SIGNOFF_CORNER
}

# Run every code in one ngspice run; returns a dict of the printed figures
proc trim::simulate {} {
    variable codes
    variable highest
    set folder [file join $bench::dir trim_codes]
    set log [ngspice [bench::deck trim_codes $folder {}]]
    set figures [dict create]
    for {set code 0} {$code < $codes} {incr code} {
        foreach name [list s21_code${code}_db s21_code${code}_deg s11_code${code}_db] {
            dict set figures $name [bench::printed $log $name "trim_codes run"]
        }
    }
    foreach code [list 0 $highest] {
        foreach name [list k_min_code$code delta_max_code$code] {
            dict set figures $name [bench::printed $log $name "trim_codes run"]
        }
    }
    return $figures
}

# S21 of every code, in code order
proc trim::gains {figures} {
    variable codes
    set gains {}
    for {set code 0} {$code < $codes} {incr code} {
        lappend gains [dict get $figures s21_code${code}_db]
    }
    return $gains
}

# Range, steps and the code nearest the target
# The steps run from code 0 to the first code at least range_db below it,
# or over every code when none is. A step that is not a fall stays in
# step_min_db as zero or less.
proc trim::search {gains target} {
    variable range_db
    set last [expr {[llength $gains] - 1}]
    set top [lindex $gains 0]
    for {set code 1} {$code < [llength $gains]} {incr code} {
        if {$top - [lindex $gains $code] >= $range_db} {
            set last $code
            break
        }
    }
    set steps {}
    for {set code 0} {$code < $last} {incr code} {
        lappend steps [expr {[lindex $gains $code] - [lindex $gains $code+1]}]
    }

    set best 0
    for {set code 1} {$code < [llength $gains]} {incr code} {
        if {abs([lindex $gains $code] - $target) < abs([lindex $gains $best] - $target)} {
            set best $code
        }
    }
    set error [expr {[lindex $gains $best] - $target}]

    return [dict create \
        range_db [expr {$top - [lindex $gains end]}] \
        step_codes $last \
        step_max_db [tcl::mathfunc::max {*}$steps] \
        step_min_db [tcl::mathfunc::min {*}$steps] \
        code $best \
        gain_error_db [expr {abs($error)}] \
        gain_error_signed_db $error]
}

# Largest less smallest S11 over the codes
proc trim::s11_change {figures} {
    variable codes
    set values {}
    for {set code 0} {$code < $codes} {incr code} {
        lappend values [dict get $figures s11_code${code}_db]
    }
    return [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
}

proc trim::target {argv} {
    if {[llength $argv] != 1 || ![string is double -strict [lindex $argv 0]]} {
        error "usage: tclsh benches/trim_search.tcl TARGET_DB"
    }
    return [lindex $argv 0]
}

proc trim::main {argv} {
    variable codes
    variable highest
    set target [target $argv]
    setup

    # simulate every code
    set figures [simulate]
    set gains [gains $figures]
    set found [search $gains $target]

    # figures
    for {set code 0} {$code < $codes} {incr code} {
        puts [format "s21_code%d_db = %.4f" $code [lindex $gains $code]]
    }
    puts [format "target_db = %.4f" $target]
    foreach name {range_db step_max_db step_min_db} {
        puts [format "%s = %.4f" $name [dict get $found $name]]
    }
    puts "step_codes = [dict get $found step_codes]"
    puts "code = [dict get $found code]"
    puts [format "gain_db = %.4f" [lindex $gains [dict get $found code]]]
    puts [format "gain_error_db = %.4f" [dict get $found gain_error_db]]
    puts [format "gain_error_signed_db = %.4f" [dict get $found gain_error_signed_db]]
    puts [format "s11_change_db = %.4f" [s11_change $figures]]
    foreach code [list 0 $highest] {
        puts [format "k_min_code%d = %.4f" $code [dict get $figures k_min_code$code]]
        puts [format "delta_max_code%d = %.4f" $code [dict get $figures delta_max_code$code]]
    }
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {trim::main $argv} message]} {
        puts stderr "trim: $message"
        exit 1
    }
}
